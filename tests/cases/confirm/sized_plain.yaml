# A sized file with uncorrected predictions and a confirmation round beside them.
predicted:
  tt 27:
    phase_margin: 65.1
  fs -40:
    phase_margin: 64.2
confirmation:
- corrections_formed:
    phase_margin:
      tt 27: -10.0
