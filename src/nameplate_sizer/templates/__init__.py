"""jinja2 templates: ngspice decks, topology netlists and Verilog-A."""
