"""The specification's numbers, which the model takes as given rather than from any netlist.

The ladder is built from these, so a coil or photodiode netlist that strays from the specification shows
up as a bandwidth error against the transistors, which simulate the netlists.
"""

# Photodiode: 150 fF junction with 10 ohm in series (the specification's bench model)
PHOTODIODE_CAPACITANCE = 150e-15
PHOTODIODE_RESISTANCE = 10.0

# Input coil: 3 nH with a Q of 10 at 10 GHz, 18.85 ohm in series
COIL_INDUCTANCE = 3e-9
COIL_RESISTANCE = 18.85

# Signal: PRBS7 at 10 Gb/s, 60 uA peak to peak, with the top bench's 20 ps edges (measure/prbs.py)
BIT_TIME = 100e-12
PATTERN_BITS = 127
PEAK_TO_PEAK_CURRENT = 60e-6
EDGE_TIME = 20e-12

# Long record: PRBS31 at the same rate and swing, 0 to 60 uA, so 30 uA of average photocurrent
PRBS31_BITS = 2 ** 20
AVERAGE_CURRENT = 30e-6

# Bits over which a pulse response is taken for the long record, well past where its tail has died out
PULSE_BITS = 256

# Error rate 1e-12: the eye closes by Q = 7.03 noise sigmas on each side of the threshold
ERROR_RATE_Q = 7.03

# Definitions of the figures, as the ac and noise benches have them
MID_BAND = 100e6
NOISE_BAND = (10e6, 10e9)
SWEEP_START = 10e6
SWEEP_STOP = 30e9
RESTORE_SWEEP_START = 1e3
POINTS_PER_DECADE = 50

# Reference impedance of the S-parameters from which the Edwards-Sinsky factor is computed
REFERENCE_IMPEDANCE = 50.0
