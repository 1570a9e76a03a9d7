[[spec]]
name = "noise"
figure = "noise.input_mv_rms"
max = 0.6
unit = "mV"
about = "Comparator input-referred noise at the trip point"

[[spec]]
name = "bias_step_settling"
figure = "bias_step.settle_ns"
max = 2000
unit = "ns"
about = "Settling of the preamp tail current to within 1%"
