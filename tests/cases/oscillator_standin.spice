* stand-in oscillator for the settling bench: from ton, when en rises on a
* settled supply or when the supply ramp ends, its frequency runs from
* fstart to ffinal with time constant tau; mode 1 never oscillates
.param fstart=80e6 ffinal=36e6 tau=300n mode=0
.subckt ring_oscillator vdd vss en out
.param ton={ramp > 0.5 ? 1u : 10n}
bfreq freq vss v = {ffinal} + ({fstart} - {ffinal}) * exp(-max(time - {ton}, 0) / {tau})
bphase vss phase i = (time > {ton}) * (1 - {mode}) * v(freq)
cphase phase vss 1
rphase phase vss 1e15
bout out vss v = {vdd} * (0.5 + 0.5 * tanh(20 * sin(2 * pi * (v(phase) - 0.25))))
.ends ring_oscillator
