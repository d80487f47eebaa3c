# Deliberately infeasible targets for the sizer's tests: idd at most 0.5 uA, every other row as in
# blocks/adaptive_ota/spec.yaml.
block: adaptive_ota
limits: signoff/adaptive_ota.limits.toml     # relative to the project root
targets:
  # binding rows
  - row: idd
    max: 0.5
    unit: uA
    margin: 0
    about: a target that no sizing can meet, for the test of the sizer's report

  - row: idd_mc
    max: 3.0
    unit: uA
    margin: 0.05
    about: on every one of the 40 mismatch samples at each corner

  - row: idd_floor
    min: 0.2
    unit: uA
    margin: 0.5
    about: the wide margin keeps predictions at 0.3 uA or more

  - row: gain
    min: 40
    unit: dB
    margin: 0.05

  - row: ugf
    min: 1.0
    unit: MHz
    margin: 0.15

  - row: phase_margin
    min: 60
    unit: deg
    margin: 0.05

  - row: cm_phase_margin
    min: 45
    unit: deg
    margin: 0.10
    about: common-mode feedback loop

  - row: slew_rise
    min: 4.0
    unit: V/us
    margin: 0.15

  - row: slew_fall
    min: 4.0
    unit: V/us
    margin: 0.15

  - row: offset_sigma
    max: 3.0
    unit: mV
    margin: 0.05
    about: standard deviation over the 40 mismatch samples

  - row: offset_systematic
    min: -0.5
    max: 0.5
    unit: mV
    margin: 0
    about: half the locked window of 1 mV either side, which stands in for the margin

  - row: startup
    max: 100
    unit: us
    margin: 0.5
    about: the wide margin keeps predictions within 50 us

  # stretch rows
  - row: cmrr
    min: 60
    unit: dB
    margin: 0
    about: goal only, the lock sets no limit

  - row: psrr
    min: 50
    unit: dB
    margin: 0
    about: goal only, the lock sets no limit

  - row: noise
    max: 150
    unit: uV
    margin: 0
    about: goal only, the lock sets no limit

  - row: area
    max: 40000
    unit: um2
    margin: 0
    about: goal only, the lock sets no limit
