# more wiring on pre, which slows the second stage until the settled fraction falls just below 0.95
# found by raising wiring.pre from the design's 7.7 fF in steps of 0.1 fF: the least of the settled_fast
# row (ss_hot, 3 clocks of 44 MHz) reads 0.9513 at 7.7 fF, 0.9501 at 8.2 fF and 0.9499 at 8.3 fF,
# the first step at which the refusal prints f = 0.9499
set wiring.pre 8.3e-15
