# mc reached the prescaler too late at ss_hot

In the first build of the separate program and swallow counters the mc flop was sized like the others (1.5 um stage three, 3 and 2 um output inverter). N 31 then counted 30 at ss_hot from 8.45 GHz, 1.65 times the band 7 top, and div_margin was 1.35 against 1.60 for the Johnson counter (schematic, divider bench at commit af38d2d, 2026-12-22). pout rose 270 ps after the prescaler's q2 fell, and mc reached 90% of vdd 196 ps after pout, 466 ps after the q2 fall. The prescaler takes the request for a divide-by-5 cycle at the next q2 fall, four VCO periods (473 ps) later, so the request arrived with no setup time and one divide-by-5 cycle was lost in every fb period.

The stage-three stack of the mc flop is now 3 um and its inverter 6 and 3 um, which puts about 1.5 um more gate on pout. In the counters alone at ss_hot, with pout from an 80 ps edge through 100 ohm and 20 fF on mc, mc reaches 90% 148 ps after pout instead of 228 ps. The wider stack caused the glitch described in the note "mc glitch from the wider output stack".
