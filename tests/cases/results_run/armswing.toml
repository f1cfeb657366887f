# short configuration of the partial run (--only spec) whose report is kept beside it
name = "armswing"

kind = "models"
kit = "sky130"

[models]
no_liberty = "the blocks are analog and the loop logic is synthesised separately; the specification rows judge the block benches, the transistor loop and the loop model"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"


[library]
cells = ["refbuf", "pfd", "cp", "lf", "vco_core", "cml_buf", "prescaler", "counters", "bias", "peakdet"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "bias"
command = "PYTHONPATH=model python3 -m armswing.benches.bias"
cell = ["bias"]
minutes = 10

[[bench]]
name = "model"
command = "PYTHONPATH=model python3 -m armswing.benches.model"
cell = ["bias"]
minutes = 5

[[spec]]
name = "bias_startup"
figure = "bias.startup_ok"
min = 1
samples = 2
about = "The bias block starts on a fast and a slow supply ramp"

[[spec]]
name = "vmid_typical"
figure = "bias.vmid_v"
min = 0.85
max = 0.95
unit = "V"
corners = ["tt"]
reason = "sample of a one-corner row"
about = "vmid"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
about = "Integrated rms jitter"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.1
unit = "ps"
stretch = true
about = "Stretch goal"

[[spec]]
name = "lock_correction"
figure = "bias.vmid_v"
min = 5
about = "failing and pending"

[[spec]]
name = "vmid_low"
figure = "bias.vmid_v"
max = 0.5
unit = "V"
about = "failing row"

[[spec]]
name = "absent"
figure = "bias.nothing_printed"
max = 0.5
about = "figure never printed"
