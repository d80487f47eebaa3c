"""Writes the values files of this folder: python3 make_values.py, from this folder."""

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
HEAD = "row,where,value,unit,netlist\n"


def write(name, lines):
    with open(name, "w") as handle:
        handle.write(HEAD + "\n".join(lines) + "\n")


# dc: nominal rows at every point, three idd_mc samples at each, and the 40-sample offset sigma,
# largest at sf, 85 C
dc = []
for corner in CORNERS:
    for temp in TEMPS:
        base = 1.5 + 0.005 * temp + (0.2 if corner == "fs" else 0.0)
        dc.append(f"idd,{corner} temp={temp},{base:.4f},uA,schematic")
        dc.append(f"idd_floor,{corner} temp={temp},{base:.4f},uA,schematic")
        dc.append(f"offset_systematic,{corner} temp={temp},1e-08,mV,schematic")
        for sample in (1, 2, 3):
            dc.append(f"idd_mc,{corner} temp={temp} sample {sample},{base + 0.05 * (sample - 2):.4f},uA,schematic")
        sigma = 1.6 + (0.3 if (corner, temp) == ("sf", 85) else 0.0)
        dc.append(f'offset_sigma,"{corner} temp={temp}, sigma of 40 samples",{sigma:.4f},mV,schematic')
write("dc.csv", dc)
write("dc_without_idd_floor.csv", [line for line in dc if not line.startswith("idd_floor")])

write("ac.csv", [f"gain,{c} temp={t},{47.0 - 0.01 * t:.3f},dB,schematic" for c in CORNERS for t in TEMPS]
      + [f"ugf,{c} temp={t},{1.5 + 0.002 * t:.4f},MHz,schematic" for c in CORNERS for t in TEMPS])
write("loop.csv", [f"phase_margin,{c} temp={t},{55.0 + 0.02 * t:.3f},deg,schematic" for c in CORNERS for t in TEMPS]
      + [f"cm_phase_margin,{c} temp={t},{60.0 - 0.02 * t:.3f},deg,schematic" for c in CORNERS for t in TEMPS])

RATES = {"ss": 2.0, "sf": 1.0, "fs": 3.0}
write("slew.csv", [f"slew_rise,{c} temp=-40.0,{r:.3f},V/us,schematic" for c, r in RATES.items()]
      + [f"slew_fall,{c} temp=-40.0,{r + 0.1:.3f},V/us,schematic" for c, r in RATES.items()])

# 200 samples at sf, 85 C, where the 40 samples read largest
wide = ["idd,sf temp=85.0,1.9250,uA,schematic", "idd_floor,sf temp=85.0,1.9250,uA,schematic",
        "offset_systematic,sf temp=85.0,1e-08,mV,schematic"]
wide += [f"idd_mc,sf temp=85.0 sample {k},{1.9 + 0.001 * (k - 100):.4f},uA,schematic" for k in range(1, 201)]
wide.append('offset_sigma,"sf temp=85.0, sigma of 200 samples",2.2000,mV,schematic')
write("wide_sf_85.csv", wide)
