# Gate load operating point at ss_hot

The model bench measures the varactor gate load on vctrl with an operating point and a 1 MHz AC run of the whole
oscillator. In the clean-clone sign-off run of 2026-12-22 (commit 08b0a27), the operating point of band 5 at vctrl
0.599 V at ss_hot was still in gmin stepping after 10 minutes, and the model bench failed at that corner. Every other
operating point of that run also needed true gmin stepping, because the varactor wells and the coupled NMOS gates are
held only through high-value bias resistors behind MIM capacitors.

The gate-load run now sets `option rshunt=1e9`, which puts 1 Gohm from every node to ground. The same ss_hot point then
converges in 4 s. At tt, band 4, the gate load moves from 0.33954 pF to 0.33946 pF (0.02%), since 1 Gohm is far above
the 320 kohm reactance of 0.5 pF at 1 MHz.

The shunt was not the cure. In the project's CI run of commit 844d4b3 the same run at tt, band 4, again ran past 10
minutes, in both the model and the loop bench, though the deck converges here in 2 s at every vctrl tried (0 to 1.8 V,
and 1.2k points of all bands). Forcing ngspice's fixed gmin and source ladders at ss_hot showed what happens when both
steppings fail: ngspice 45 then starts its transient operating point ("Note: Transient op started"), by default 10 us
of transient, which on a 5 GHz oscillator does not end. With that fallback cut to 50 steps it does end, with a wrong
answer: 0.179 pF against 0.553 pF.

Fix: every bench deck now sets `optran 1 1 1 1p 10p 0`, which keeps the default stepping and cuts the transient
fallback to 50 steps, and spice.py refuses any run whose log shows the transient fallback. The gate-load run tries, in
turn, the adaptive stepping, the fixed 100-step ladders, and the adaptive stepping at vctrl ±1 mV, and fails with each
reason if none converges. The ss_hot point of band 0 at 0.30 V gives 0.5531 pF as before.

That was not enough either. In the project's CI run of commit 4620e95, every one of those tries at tt, band 4 (vctrl
0.530 V in the model bench, 1.043 V in the loop bench) ended in the transient fallback, on a host where the same decks
converge here through gmin stepping. Taking the deck apart here showed where newton has trouble: the oscillator alone
converges at once; the bias block's reference amplifier needs gmin stepping from a zero start, and so do the
prescaler and counter latches, which have no single operating point. A host whose rounding differs can lose that
stepping.

Fix: the gate load now has its own deck, benches/vco_gate.sp, with the oscillator, its bias, buffer load and loop
filter but without the prescaler, counters and peak detector, which load only the tank. A nodeset puts the reference
amplifier's output at 0.65 V to start newton. The tries gain one with the 1 Gohm shunt. Over 8 bands and four vctrl
values (0.35, 0.530, 1.043 and 1.45 V) at each corner, the loads agree with the whole-oscillator deck within 0.03%;
at tt all 32 points converge without stepping, at ss_hot and ff_cold all 64 through the adaptive gmin stepping.
Those grid runs were plain ngspice runs without the .spiceinit that signoff writes (ngbehavior=hsa among others), so
they are not the sign-off setting. Under `signoff sim` the tt gate loads of the model bench converged without stepping,
and the model and loop benches passed at every corner in the clean-clone run of commit 73e3433 (2026-12-22).

