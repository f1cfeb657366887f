# No direct-mode start at ss_cold

At the crossing ss_cold (ss, 1.71 V, -40 C, typical passives) the oscillator bench saw no start in direct mode: the
differential swing stayed under 0.3 mV for the whole microsecond after vco_en rose. Four pass devices of standard
threshold carried levels near 0.9 V, where slow devices at -40 C have no overdrive left.

- The tail's enable pass MEP and the fast-settle switch MFS (pfet_01v8, gate at vss) join pbias to the diode node at
  about 0.91 V. A standard PMOS with its well at vdd has about 1.1 V of threshold there (1.10 V on the mode switch MSP1 in the
  operating point below; MEP's own was not printed). In a start run (band 0, vctrl at vmid, the bench's
  1 uA offset), pbias was still 1.02 V at 590 ns against 0.909 V settled, and once MFS opened at about 350 ns only
  the 5 kHz filter was left to close the gap. The tail was short, the tank common mode sat at 0.79 V and the pair never
  reached its start gain.
- The mode switches MSN1/MSP1 and MSN2/MSP2 (nfet_01v8 and pfet_01v8) pass the tank level of about 0.9 V. In an
  operating point in direct mode their conductance was 8.5 uS and 0.5 uS, against 9 uS of the 108 kohm gate resistor, so
  the gate sat midway between vb and the tank (0.862 V against 0.925 V) and direct mode was not direct.

Fix: MEP and MFS are pfet_01v8_lvt of the same width at L 0.35 (the dummy MFD with them), and the mode switches are
nfet_01v8_lvt (W 4, L 0.15) and pfet_01v8_lvt (W 8, L 0.35). In the same operating point the switch pair conducts
570 uS, so the gate sits 5 mV from the tank, and in the same start run the swing reaches 1.2 V by 100 ns after vco_en
and pbias settles within 200 ns.

These were scratch runs through `signoff sim` on a configuration outside the project (schematic of commit 2faa298 and
the fix on it, 2026-12-22). The crossing runs of the oscillator bench on the fixed core are in doc/crossings.md.
