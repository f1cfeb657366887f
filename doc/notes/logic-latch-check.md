# Latch check that missed the kit's isolation latch

The synthesis test first looked for latches only among the mapped cells named sky130_fd_sc_hd__dl*. dfflibmap maps a
plain positive latch to sky130_fd_sc_hd__lpflow_inputisolatch_1, so a module with an always_latch passed. The test now
rejects Yosys latch cells after synth, before any mapping, and every mapped cell whose name holds "latch" afterwards. A
small latch module in the test cases must fail it.
