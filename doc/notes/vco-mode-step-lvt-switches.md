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

The 5.8 um capacitor did not stand. With direct mode now slightly above coupled mode, a switch with the target
55 MHz below the band's vmid frequency left direct mode unable to reach the target at vctrl 0.35 V, so in the
clean-clone run of commit fb2b230 (2026-12-23) the model did not relock at tt (band 1) and ss_hot (band 3), with
relock_us 20 against at most 5. The bands of the extracted core span 59 to 74 MHz from vmid down to 0.35 V at tt,
against 85 to 109 MHz from vmid up to the top of the range (typical block set of commit fb2b230), so a switch to direct mode must not raise the
frequency, while a fall of 20 to 25 MHz is still within reach above vmid.

CMP and CMN are 5.4 x 5.4 um again, which leaves direct mode 6.5 to 23.3 MHz below coupled mode at the three
corners. That clears tt and ff_cold, but not ss_hot, where the fall is largest. Model bench on the extracted core of
commit e0dde02 (scratch runs through `signoff sim`, 2026-12-23):

| Corner | mode_switch_relock | Case that sets it |
|---|---|---|
| tt | 2.13 us | |
| ss_hot | 12.97 us, missed | band 3, target 55 MHz above vmid, coupled to direct |
| ff_cold | 1.61 us | |

Taking the band 7 steps above as the measure, the case above vmid passed at ss_hot with a step of -14.7 MHz and failed with -23.3 MHz, and the case below vmid
passed at tt with -7.6 MHz and failed with +1.0 MHz, while the steps at the two corners differ by about 16 MHz
whatever the capacitor. A 5.6 um capacitor, between the two, was then run through the model bench on the extracted core (commit b7ec072 with
CMP and CMN at 5.6 um in schematic and layout, scratch runs through `signoff sim`, 2026-12-23). It relocks at tt in
2.00 us, but at ss_hot band 3 cannot lock in direct mode with the target 55 MHz below vmid, so relock_us is 20 there.
At ss_hot band 3 therefore fails one residual case with 5.4 um and the other with 5.6 um: its span about vmid is too
small for a 55 MHz search residual in both directions plus any step, and no mode capacitor clears both. The fix lies
outside the mode capacitor, in a smaller search residual or more reach at the bottom of the bands. The row stays open
in signoff/pending after these three attempts on the extracted core.
