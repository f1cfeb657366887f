# Model agreement at the second lock point

The loop bench compares the models with the whole transistor loop at the typical lock point and at the lock point of
the band's selection window with the lowest local Kvco. The figures below are from `signoff sim` runs of the loop bench
on 2026-12-24 with the extracted core and the other blocks as schematics. The time-stepped model's figures and the
averaged linear response's come from the tree of commit 2e7ead4, and the sampled linear model's from commit 350a2d2,
which changed nothing else the runs compute. The local Kvco of the fitted curve at the second points was 196, 159 and
137 MHz/V.

| Corner | Point | vctrl (V) | Correction | Time-stepped | Linear, sampled | Linear, averaged |
|---|---|---|---|---|---|---|
| tt | typical | 0.749 | 0.387 | 1.9% | 9.2% | 19.2% |
| tt | second | 0.668 | 0.335 | 16.4% | 8.2% | 18.5% |
| ss_hot | typical | 0.792 | 0.372 | 8.8% | 6.7% | 17.4% |
| ss_hot | second | 0.555 | 0.234 | 8.2% | 18.8% | 30.4% |
| ff_hot | typical | 0.980 | 0.322 | 2.1% | 2.3% | 12.4% |
| ff_hot | second | 0.481 | 0.193 | 9.5% | 2.8% | 14.3% |

## The averaged linear response

The first comparison of the linear model used the step response of G(s), whose half period of delay stands for the
PFD's sampling. That response spreads each reference edge's charge over the period after the delay, so over the first
cycles it lags a sampled loop by about a cycle. At the ss_hot second point the transistor loop removed 61.5 ps in ten
cycles, the time-stepped model 56.8 ps and the averaged response 44.2 ps, which scored 30.4% and failed
model_agreement. The lag is a property of the averaging, not of the loop's values: on the synthetic loop of the tests
the averaged response scores about 10% against a time-stepped model of the same values.

The linear model is now judged with its PFD sampling at the reference edges (loop_model.sampled_phase_step), which
follows a time-stepped model of equal values to 0.2% of the correction. The averaged response is still printed as
linear_averaged_error_pct. model_agreement then read 16.4% at tt (the time-stepped model at the second point),
18.8% at ss_hot (the linear model at the second point) and 9.5% at ff_hot, against its limit of 20%. The margin is thin at both.

## Kvco from seven reads

At the tt second point the transistor loop removed 84.4 ps and the time-stepped model 70.7 ps, 16.4% of the
correction, against 1.9% at the typical point. The two models take the gain from the same seven early tuning reads in
different ways. The time-stepped model interpolates linearly between reads, so its gain is the slope of the segment,
and the linear model takes the slope of the parabola through the three nearest reads, as the model bench does for the
bandwidth rows. On the tt block set's curve of band 5 these differ by 10 to 11%, in opposite directions at the two
points (267 against 240 MHz/V at 0.749 V, 184 against 204 MHz/V at 0.668 V), which matches the time-stepped model
agreeing better at the typical point and the linear one at the second.

An oscillator-bench run at tt with 64 ns holds (tree of commit 2e7ead4) read 208.9 MHz/V over 0.640 to 0.696 V, and
the two whole-loop runs of the second point's recalibration give about 213 MHz/V. The parabola of the bench's own reads gave 196 MHz/V there, 6 to 8% low, and the
segment slope of the block set's curve is 10 to 14% low. Both models see the coarse curve, so the row sees the same gain error as the
bandwidth rows would. A finer curve near each lock point was not tried.
