# Jitter budget

ngspice's devices make no noise in a transient, so we cannot simulate the locked loop and read its jitter. The noise bench (benches/noise.py) instead takes each block's noise from `.noise` and carries it to the ring's edges through the linear loop. The figure is therefore an estimate, and the bench says so when it prints it.

The bench runs at the low end of the reference range, 350 MHz, where the ring runs at 5.6 GHz. A given supply noise gives the most timing jitter there. It first fits the blocks at its corner with elvquad/fits.py (the lock band at 350 MHz, regulator, pump, detector and filter) and writes fitted.toml into its run folder. The ring then runs at the vctrl where that band's fitted line gives 5.6 GHz.

## Sources

| Source | Simulation | Path to the ring's edges |
|---|---|---|
| ring | 48 charge kicks of 1 fC in one transient, then `.noise` of the six ring transistors at 16 bias points over the cycle | impulse sensitivity, then the error function 1/(1 + G) |
| regulator | `.noise` of vreg with vctrl held, the ring replaced by a noiseless load with its current and fitted slope | Kvco, then 1/(1 + G) |
| pump | `.noise` of the current into vctrl with both switches off, and with both on | divided by Icp·fref, then G/(1 + G) |
| filter | `.noise` of vctrl with the preset off, open loop | Kvco through the regulator's pole, then 1/(1 + G) |

The divider, the ring's buffer and the quadrature buffers are left out, and so is the reference's own noise.

### Ring

The kicks go into out, ring1 and ring2 in turn, six cycles apart, with the phases of each node spread over the cycle. For each kick a straight line through three rising edges of out before it and three after (two edges skipped) gives the edge delay, and the delay over the charge is the impulse sensitivity h in s/C. The kick is a 4 ps triangle, and we take the step at 200 points a cycle. The same kicks on an LC tank give its known sensitivity, -cos(2πθ)/(C·A·2πf), within 5 % (tests/test_kicks.py). On the ring, kicks of 2 fC moved the ring's jitter by 0.4 % from those of 1 fC (tt, debug run), so the kicks are small enough.

The regulator settles for about 10 ns after the ring starts, so the bias points come from the run's last whole cycle, six cycles after the last kick. At each one every ring transistor sits in its own deck with its terminals held at that point's voltages, and `.noise` gives its drain current density. We fit each density to W + F/f from 100 kHz to 1 GHz. The thermal part reaches the phase through every harmonic of h, so it enters as the cycle mean of h²W. Flicker noise is slow and only the mean of h·√F over the cycle turns it into phase, so it enters as that mean squared, over f. Both are summed over the six devices, and the free ring's timing density is their sum over (2πf)².

### Pump

The switches carry the source and sink currents to vctrl only for the detector's reset pulse, whose width the fit measures with ref and fb rising together (reset_delay_s). The difference of the two `.noise` runs is the switched part. Its white part is scaled by the duty and its flicker part by the duty squared, and the off state's density is added whole.

## Loop

The loop is the fitted model's: pump current, filter, regulator gain and pole, the lock band's Kvco on vctrl, and half a reference period of delay at the detector. The error function peaks above 1 between about 8 and 50 MHz, so the band is never cut at the bandwidth. A flat 7 nV/√Hz on vreg at 25 GHz/V gives 2.7 ps at 5.6 GHz this way, against 1.5 ps for a brick wall at the bandwidth, and tests/test_jitter.py checks both.

The model bench samples the same loop at the reference edges instead, and reads about 9 % less bandwidth (11.05 against 12.06 MHz at tt). Through the sampled loop that known answer comes to 2.62 ps, so the continuous loop errs slightly high.

## Outputs

| Figure | Meaning |
|---|---|
| jitter_ps | rms timing jitter of the ring's edges, 1 to 100 MHz, all sources |
| jitter_ring_ps, jitter_regulator_ps, jitter_pump_ps, jitter_filter_ps | each source alone |
| share_*_pct | each source's share of the variance |
| band, ring_ghz, vlock_mv, kvco_ghz_per_v, icp_ua | the operating point and the fitted loop |
| ring_free_dbc_1mhz | the free ring's phase noise at 1 MHz from its own devices |
| pump_on_ps | the detector's reset pulse |
| ring_ma | the ring's current from the regulator |
| cpu_min | CPU time of the bench and its ngspice runs |

The run folder holds fitted.toml, noise.csv (each source's timing density on the offset grid), isf.csv and ring_ghz.txt. `make noise-plot NOISE_RUN=<run folder>` draws the phase noise by source into phase_noise.png there. `make noise-debug` runs 24 kicks and 8 bias points at tt.

## Results

The sign-off run of commit eeca52a, one run a corner, the 28 µA pump.

| Corner | jitter_ps | ring (ps) | regulator (ps) | pump (ps) | filter (ps) | Kvco (GHz/V) | free ring at 1 MHz (dBc/Hz) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.50 | 1.06 | 1.26 | 0.51 | 1.81 | 40.0 | -84.5 | 2.01 |
| ss | 2.82 | 1.42 | 1.47 | 0.56 | 1.86 | 32.8 | -82.6 | 1.98 |
| ff | 2.31 | 0.88 | 1.14 | 0.46 | 1.74 | 41.4 | -86.2 | 2.17 |

The filter's resistor is the largest source at every corner, 43 to 57 % of the variance. Its 4 nV/√Hz reaches the ring through a Kvco of 33 to 41 GHz/V, well above the plan's 25. With a 20 µA pump (commit 059f6eb, since reverted) the estimate was 2.84, 3.17 and 2.65 ps. The debug run (`make noise-debug`) gave 2.83 ps at tt for 1.28 CPU-minutes on that commit.
