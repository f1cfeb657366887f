# Operating point of the oscillator decks with the divider

The vco, model and divider benches at ff_cold failed on the core with the phase-noise trials (branch noise, commit
9247f71, 2026-12-22): in vco_sweep, model_vmid_m1 and divider_vco ngspice's gmin stepping, true gmin stepping and
source stepping all failed, and the transient fallback, which spice.py refuses, took over. The same decks had passed
on the core of main.

Taking the op of model_vmid_m1 apart at ff_cold showed the cause. With the prescaler alone, or the counters alone, the
deck converges through gmin stepping; with both it does not, whatever the shunt conductance, iteration limit or
nodeset on mc, pout or fb. The prescaler and counters form one loop through pout and mc, and their latches leave newton
no single solution.

Fix: the vco, divider_vco and loop decks hold pout at 0 V in the operating point (`.ic v(pout)=0`), which opens that
loop; the transient releases it at once. The op of model_vmid_m1 at ff_cold then converges through gmin stepping. The
loop deck's pump-off run at ff_cold had failed the same way. The divider deck holds pout low too, and trims its source
amplitude by two short transient runs in place of an ac run, whose operating point ignores .ic. The NMOS pair's
threshold probe, which took a second operating point of the whole deck after the transient, now has its own deck
(benches/pair_probe.sp) with the kit device alone; the core bench uses it too. The gate-load run has no divider (note
"Gate load operating point at ss_hot").
