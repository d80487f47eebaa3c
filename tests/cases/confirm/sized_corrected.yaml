# A sized file whose predictions carry a correction, which the gates must refuse.
predicted:
  tt 27:
    phase_margin: 55.1
    phase_margin_corrected: true
