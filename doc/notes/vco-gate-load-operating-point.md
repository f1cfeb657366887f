# Gate load operating point at ss_hot

The model bench measures the varactor gate load on vctrl with an operating point and a 1 MHz AC run of the whole
oscillator. In the clean-clone sign-off run of 2026-12-22 (commit 08b0a27), the operating point of band 5 at vctrl
0.599 V at ss_hot was still in gmin stepping after 10 minutes, and the model bench failed at that corner. Every other
operating point of that run also needed true gmin stepping, because the varactor wells and the coupled NMOS gates are
held only through high-value bias resistors behind MIM capacitors.

The gate-load run now sets `option rshunt=1e9`, which puts 1 Gohm from every node to ground. The same ss_hot point then
converges in 4 s. At tt, band 4, the gate load moves from 0.33954 pF to 0.33946 pF (0.02%), since 1 Gohm is far above
the 320 kohm reactance of 0.5 pF at 1 MHz.
