# Test input for the startup bench: the first cut with a pump mismatch, so that the locked loop has a reference spur

[supply]
vdd = 0.7

[ring]
# frequency at VDD/2 and gain, for band codes 0 to 7
freq_hz = [7.00e9, 6.75e9, 6.50e9, 6.25e9, 6.00e9, 5.75e9, 5.50e9, 5.25e9]
kvco_hz_per_v = [25e9, 25e9, 25e9, 25e9, 25e9, 25e9, 25e9, 25e9]

[regulator]
gain = 1.0
pole_hz = 300e6
dropout_v = 0.06

[divider]
ratio = 4
free_hz = 1.5125e9
# half of the locking range, at the input
half_range_hz = 0.75e9

[feedback]
ratio = 4

[prescaler]
ratio = 16

[pump]
current_a = 23.2e-6
# the pfdcp bench's worst window mismatch, 1.863 % at ff (sign-off run of commit cd4a7ee)
mismatch = 0.01863
leakage_a = 0.0
knee_v = 0.03

[detector]
reset_delay_s = 30e-12

[filter]
r_ohm = 1e3
cz_f = 200e-12
cp_f = 5e-12

# The divider's tail trim, for the cold start. Lock edges at the input move linearly with the 5-bit
# code (edge = edge0 + step * code), and the parked divider runs at parked_ratio times a quarter of
# the switched centre. These are the first divider's values, as in the control logic's plant.
[trim]
low0_hz = 3.33e9
low_step_hz = 0.16e9
high0_hz = 1.73e9
high_step_hz = 0.48e9
parked_ratio = 1.65

# Fractional move of the lower and upper lock edges from 0 to 105 C with the code held: ff edges of
# 4.362 and 7.015 GHz at 0 C and 5.02 and 7.02 GHz at 105 C, ilfd bench, commits c5032b1 and 546b7f8
# (the same divider)
[temperature]
low_shift = 0.151
high_shift = 0.001
