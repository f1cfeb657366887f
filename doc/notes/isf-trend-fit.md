# ISF steps lost in a fitted drift

The first ISF extraction fitted the kicked run's crossing times with a polynomial in the cycle count, a four-cycle prescaler pattern and one step a kick. On the schematic (band 4, vctrl 0.9 V, tt) the fit left a 2 ps residual and gave steps of up to 8 ps against an expected 0.6 ps. Because the kick phases sweep slowly through the cycle, the staircase of steps is itself a smooth function of time, and the fit traded it against the oscillator's own frequency drift (about 2 MHz over the run while the slow nodes settle).

The bench now repeats the same transient without kicks and measures each step as the change in the lead of the kicked crossings over the unkicked ones. The drift is common to both runs and cancels without a model. The cost is a second transient of the same length.
