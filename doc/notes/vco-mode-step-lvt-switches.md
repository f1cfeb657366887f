# Mode step after the lvt mode switches

The lvt mode switches of vco-cold-start-switches.md tie the NMOS gates to the tank in direct mode instead of leaving
them partly behind the gate resistors, so direct mode loads the tank with more of the pair's gate capacitance. The
mode capacitor, sized for the old switches, no longer matched it. In the clean-clone run of commit 73d4f62
(2026-12-22) the model then did not relock at ss_hot after a locked switch of band 5 and band 6 with the +55 MHz
residual (relock_us 20, against at most 5), and CI failed on mode_switch_relock.

The step from coupled to direct mode (band 7, vctrl at vmid, from the model bench's transistor run through a mode
switch, one scratch run a corner through `signoff sim`, 2026-12-22):

| Mode capacitor | tt | ss_hot | ff_cold |
|---|---|---|---|
| 4.8 x 4.8 um, standard-threshold switches (magnitude at the lock point, from the note on relock reach) | 0.1 MHz | 19.3 MHz | 2.5 MHz |
| 4.8 x 4.8 um, lvt switches | -11.1 MHz | -32.7 MHz | -10.8 MHz |
| 5.4 x 5.4 um, lvt switches | +2.4 MHz | -19.4 MHz | +2.1 MHz |

Fix: CMP and CMN are 5.4 x 5.4 um, which restores the steps of the run in which every corner relocked within 5 us.
Each square micrometre of mode capacitor moves the step by about 2.2 MHz at every corner, and the steps at tt and
ss_hot differ by about 22 MHz whatever the size, so a larger capacitor would trade ss_hot against tt.

## On the extracted core

On the extracted core the gate nets carry about 30 fF of wiring each, which the tank sees through the coupling
capacitors in coupled mode and directly in direct mode, so direct mode ran lower again. Steps from the same
mode-switch run on the extracted core (band 7, vctrl at vmid, 2026-12-23):

| Core | tt | ss_hot | ff_cold |
|---|---|---|---|
| commit dde70c9, 5.4 x 5.4 um | -7.6 MHz | -23.3 MHz | -6.5 MHz |
| commit a889e22, 5.8 x 5.8 um | +1.0 MHz | -14.7 MHz | +1.5 MHz |

Fix: CMP and CMN are 5.8 x 5.8 um, which centres the steps between tt and ss_hot better than on the schematic.
