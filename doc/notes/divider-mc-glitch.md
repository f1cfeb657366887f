# mc glitch from the wider output stack

With the mc flop's stage-three stack widened to 3 um and stage two left at 1.5 um, mc rose to 0.79 V at ss_hot and 0.67 V at tt for about 100 ps after every pout rise in cycles where it should stay low (schematic, divider bench at commit ba901e5, 2026-12-22). When the flop holds a zero, b is discharged at the clock edge while the clock device of stage three is already on, and qb_mc falls through the stack until b is low. The glitch comes 300 to 370 ps after the prescaler's q2 falls, close to the next q2 rise at the band 7 top, where the m3 data pair of the prescaler listens to mc. The counts stayed right, but only by timing.

Stage two of the mc flop is now 4.5 um, so b falls before the output stack can pull qb_mc down, and its stage-three pull-up is 3 um to keep the mc fall fast. In the counters alone at ss_hot the glitch is 0.02 V, mc reaches 90% 148 ps after pout and falls to 10% in 194 ps. The divider bench now prints the largest mc excursion in a cycle that holds mc at one level (mc_glitch_v).
