# Bands of tests/test_mismatch.py: the mismatch run of gethra.mismatch (tt_mm at tt) against the
# nominal switched-row benches at tt (gethra.rowbench.run_corner on the gated and unswitched rows).

[nominal]
# The session's nominal run (mismatch off: the tt_mm section then gives the tt section's currents)
# against rowbench's run. The benches are the same and both run the chains at the bounded step of
# rowbench.toml [timeline]; rowbench's transient holds the rings and the together benches too. In
# the run that the test's docstring names the chain delays agreed within 0.002 % and the penalty
# within 0.0012 points (an earlier version at ngspice's own steps differed by 0.3 % and 0.14
# points). Each band lies far inside a factor of 2.
delay_rel = 0.01
penalty_abs = 0.005
# The leakage is a DC operating point of the same row at the same gmin: no time step enters it.
leak_rel = 1.0e-4
sleep_rel = 0.05

[median]
# The median of the samples against rowbench's nominal figure. Both figures of a sample compare two
# rows drawn apart (the penalty: the gated row's chain against the unswitched row's; the sleep
# fraction: the gated row asleep against the unswitched row awake), so the median of 50 samples lies
# near the nominal figure: within penalty_abs (a factor of 2 on the nominal penalty of about 2.6 %
# is 1.3 points or more) and within sleep_rel of the nominal sleep fraction.
penalty_abs = 0.01
sleep_rel = 0.25
