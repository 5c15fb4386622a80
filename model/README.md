# Behavioural loop

The model is the elvquad loop in ngspice, with the oscillator and the dividers in Verilog-A and the detector in XSPICE. It starts near lock with a phase step, as the transistor loop bench does, and prints the same lock figures. Its parameters are first-cut values for now, and fits from the block benches will replace them.

## Blocks

OpenVAF gets cross, timer, transition and absdelay wrong, so nothing in model/elvquad.va is event-driven. Every oscillator and divider is a phase node whose voltage is its phase in cycles, integrated by ddt from its frequency. The node holds the phase less fnom·t, where fnom is that signal's nominal rate (16·f_ref for the ring), so it stays within a few cycles and the simulator's tolerances keep it to well under a picosecond.

| Instance | Module or element | Model |
|---|---|---|
| Nreg | regulator | unity gain, one pole at 300 MHz, output held below VDD less 60 mV, target 0 V while its enable is low |
| Nring | ring | f = freq(band) + kvco(band)·(vreg − VDD/2), band read from b0 to b2 |
| Nilfd | adler_divider | Adler's equation for divide-by-4: free-running frequency and half locking range at the input, injection gated by inj_en |
| Nfbdiv, Npre | phase_divider | ratio 4 on the divider's phase, ratio 16 on the ring's, each a sine from 0 to VDD |
| Aup, Adn, Areset | d_dff, d_and | tri-state detector, 5 ps clock-to-output and a reset path of 30 ps |
| Bpump | current source | the fitted current on up and dn (23.2 µA as designed, 28 µA in the first cut), with mismatch, leakage and a 30 mV knee at each rail |
| Rz, Cz, Cp | R and C | 1 kΩ, 200 pF, 5 pF |

XSPICE gates default to 1 ns, so every digital delay in the deck is set explicitly. The maximum time step is 1 ps, because adc_bridge only notices a crossing at a time point.

Out of its locking range the divider's phase slips against the ring's. Its mean frequency then moves against the ring's, so the loop's sign reverses and vctrl runs away while fb stays slow. The prescaler's count gains on fb's with each slip, which is what the logic watches.

## Parameters

first_cut.toml holds every value, and `--parameters` takes a fitted file of the same form.

| Group | Values |
|---|---|
| ring | freq_hz and kvco_hz_per_v for band codes 0 to 7, at VDD/2 (7.0 GHz down to 5.25 GHz in 250 MHz steps, 25 GHz/V) |
| regulator | gain, pole_hz, dropout_v |
| divider | ratio 4, free_hz 1.5125 GHz, half_range_hz 0.75 GHz at the input (5.3 to 6.8 GHz) |
| pump | current_a, mismatch (up over down, less one), leakage_a (into vctrl), knee_v |
| detector | reset_delay_s |
| filter | r_ohm, cz_f, cp_f, preset_r_ohm |

The band table assumes that a higher code switches in more capacitance and runs slower. Unless `--band` is given, the run takes the band that the logic's rule gives on the table (band 2 at 400 MHz), or the lock band that a fitted file records. The rule is elvquad/band.py, described under the plant below.

## Fits

elvquad/fits.py measures the blocks at a bench's corner through the header and netlist that signoff hands it, and writes a file of the same form into that bench's own run folder. Each bench asks only for what its figures use. The model bench (benches/model.py) fits the following, and keeps the first-cut divider, dropout and pump knee.

| Group | How it is fitted |
|---|---|
| ring | The vco bench's deck with a meter on the ring's supply. A band search at VDD/2 for 16 times each reference, as the logic does it, then the chosen bands at VDD/2 ± 25 mV. Bands not measured are nan. |
| regulator | gain is vreg's slope on vctrl in those ring runs. pole_hz is the −3 dB point of an .ac of the regulator alone, loaded by the ring's measured current and its slope on vreg, at each lock band. The lower pole is kept. |
| pump | Three enabled pumps with the switches held (up, down, idle), vctrl swept by .dc over the window. current_a is the mean of up and down at VDD/2, mismatch and leakage_a are taken there too. |
| detector | reset_delay_s is the width of up and dn when ref and fb rise together. |
| filter | R1, Cz and Cp of the lpf cell, read from the netlist and scaled by rscale and cscale. preset_r_ohm is Rtop, Rmid and Rbot in parallel (1 kΩ at tt), the preset divider seen from vctrl. Its switch stacks are left out, which makes the model's preset about 6 % stiffer than the circuit's. |

The model's vreg is the regulator's gain times vctrl. With a gain below one, the ring's freq_hz is moved so that the model meets the measured frequency at vctrl = VDD/2, and gain times kvco_hz_per_v is the measured slope on vctrl. A `[fit]` table records the lock band at each reference with its ring current, regulator pole and measured slope, the pump's currents over the window, and the groups left at their first cut. `run_loop.nearest_band` takes that recorded lock band.

The model bench runs these fits and the sampled linear loop of elvquad/linear.py, in which each ref edge puts the pump's charge for fb's lag on Cp, with the regulator's pole in the path. It prints each reference end's bandwidth and peaking, and the end nearest a limit as the row. With the first-cut values and an ideal regulator the loop gives 9.36 MHz and 0.77 dB, and 5.59 MHz and 1.44 dB with R and C at 0.85 and Kvco at 0.7. The design review's 9.4 and 5.6 MHz agree, its 1.1 and 2.0 dB of peaking do not, and tests/test_closed_loop.py keeps that case as an expected failure. The pump is 23.2 µA, which keeps every bandwidth at least 15 % inside 6 to 18 MHz at the corners, at ss at 0 °C and at ff at 105 °C and at both reference ends. Kvco is the band's slope on vctrl at its lock voltage, from a parabola through its three points. The bench gave these figures in the sign-off run of commit 14037cd, at under 1 CPU-minute a run.

| Condition | Band at 350 and 400 MHz | Kvco at lock (GHz/V) | Bandwidth (MHz) | Peaking (dB) | Icp (µA) | Regulator pole (MHz) |
|---|---|---|---|---|---|---|
| tt | 3, 2 | 33.0, 37.2 | 10.53, 11.99 | 0.72, 0.66 | 23.43 | 1768 |
| ss | 1, 0 | 26.6, 31.5 | 9.94, 11.96 | 0.62, 0.55 | 23.27 | 533 |
| ff | 7, 6 | 32.8, 35.0 | 8.73, 9.29 | 1.03, 0.98 | 23.68 | 4210 |
| ss at 0 °C | 0, 0 | 40.8, 41.0 | 15.52, 15.56 | 0.47, 0.46 | 23.01 | 980 |
| ff at 105 °C | 7, 6 | 25.4, 27.0 | 6.92, 7.32 | 1.23, 1.17 | 24.11 | 1956 |

With the 28 µA pump and the ring at unity regulator gain the bench gave 16.09 and 18.26 MHz at tt and 15.35 and 18.09 MHz at ss (commit cb0c66d), and 21.96 MHz at ss at 0 °C (commit 833dabb), above the 18 MHz limit. The choice of a fixed pump over one that follows the band is in the datasheet's closed-loop section.

The loop bench fits the model about its own lock with `fits.phase_step`, in its own run folder. The ring is measured in the lock band only, 10 mV either side of the bench's lock voltage, and the band's freq_hz is placed so that the model meets 16 times the bench's reference there with the bench's Kvco. The regulator's pole and the pump's current and mismatch are taken at the lock voltage, and the detector and filter as above. The model then runs the bench's phase step from the same lock voltage, and the bench prints the largest gap between the two responses as agreement_pct (3.00, 4.03 and 5.04 % at tt, ss and ff on commit 6d91970, schematic and model).

The divider's switched centre, half range and parked frequency at its trim come from `fits.divider`, which the model bench leaves out because its figures do not use them. It trims at 6.05 GHz by the logic's rule and finds both lock edges to 50 MHz at the trim's 4 ps step, as the ilfd bench's debug run does. `make model-divider` runs it at tt, where it took 7.6 CPU-minutes on commit fbf3f2b (code 6, edges 4.45 and 7.45 GHz, parked 2.00 GHz).

## Running

```
make build
python3 -m model.run_loop --folder build/model/loop
python3 -m model.run_loop --folder build/model/loop-preset-off --preset-offset-mv 2
```

vctrl, the Cz node and vreg start at the lock voltage, found from the tuning curve, plus `--preset-offset-mv`. The divider starts at its locked phase, and fb starts `--step-ps` (150 ps) behind ref. The run lasts 300 ns at a 400 MHz reference unless told otherwise, and takes 8 to 10 s of CPU.

| Figure | Meaning |
|---|---|
| step_ps | \|fb − ref\| at the first ref edge |
| phase_error_ps | largest \|fb − ref\| over the last ten ref edges |
| drift_ps | \|mean of the last five errors less the mean of the five before\| |
| freq_error_ppm | fb's frequency over its first ten cycles against f_ref |
| fb_mhz, pre_mhz | fb's and pre's frequency over the last ten ref cycles |
| slips | pre edges less fb edges over the run |
| vctrl_shift_mv | mean vctrl over the last ten ref cycles less its start |

When fb has no edge near one of the last ten ref edges, the lock figures are not printed and the run exits with 1.

## Results at typical

First-cut parameters, 400 MHz, 300 ns unless noted, on commit 6d91970.

| Run | step_ps | phase_error_ps | drift_ps | freq_error_ppm | Other |
|---|---|---|---|---|---|
| preset at the lock voltage | 150.0 | 5.7 | 0.43 | 4210 | |
| preset 2 mV high | 146.9 | 54.6 | 3.6 | 9603 | |
| preset 2 mV low | 153.2 | 43.3 | 2.9 | −1151 | |
| preset 2 mV high, 250 ns | 146.9 | 72.8 | 4.9 | 9603 | |
| preset 2 mV low, 250 ns | 153.2 | 57.6 | 3.8 | −1151 | |
| 350 MHz reference, preset at lock | 150.0 | 5.7 | 0.34 | 4089 | |
| divider free at 1.3 GHz, 2 µs, 5 ps maximum step | | | | | fb 328.2 MHz, pre 666.4 MHz, vctrl up 170 mV, 429 slips |

With the preset exact, the loop pulls the 150 ps step in within about 48 ns, overshoots to −13.9 ps near 95 ns, and then creeps back with the zero's time constant of about 200 ns. A preset 2 mV high adds a frequency step of 50 MHz at the ring that the integrating path has still not removed at 300 ns, so the error row (50 ps) fails while the drift row (5 ps) is still met. Stopped at 250 ns, both signs of the offset fail the error row and come close to the drift limit. The same offset downwards ends at 43.3 ps, because there the overshoot of the phase step and the frequency error's tail partly cancel. An averaged linear loop with the detector's half-period delay gives the same errors to within 2 ps, which tests/test_model.py checks at 30 ns.

## Plant for the control logic

model/plant.py writes the loop that the logic bench closes around elvquad_ctrl. It uses the same regulator, ring and phase dividers, with two changes. The divider is `trimmed_divider`, whose lock edges at the input move linearly with the 5-bit trim code and whose parked frequency is `parked_ratio` times a quarter of the switched centre, or where the plant has a table of parked frequencies, the table's value at the code. The controls (band, trim, preset, preset_high, preset_low, preset_half, cp_en, reg_en, inj_en) come from the SystemVerilog through d_cosim and dac_bridge, and ref, fb and pre go back through adc_bridge.

Every run starts cold. vctrl, the filter's Cz node and vreg start at 0 V, and the regulator's target is 0 V while reg_en is low, as the transistor regulator parks its pass device off then. The logic raises reg_en one reference cycle after reset, and the preset then charges the filter towards VDD/2 with a time constant of about 0.4 µs, so vctrl is still a few millivolts low at the first band compare.

| Group | Default | Meaning |
|---|---|---|
| bands | 7.00 to 5.25 GHz in 250 MHz steps | ring frequency at VDD/2 for each band code |
| low0, low_step | 3.33 GHz, 0.16 GHz | lower lock edge at the input, low0 + low_step · code |
| high0, high_step | 1.73 GHz, 0.48 GHz | upper lock edge at the input, high0 + high_step · code |
| parked_ratio | 1.65 | parked frequency over the switched centre, TRIM_TARGET when exact |
| parked | none | parked output frequency at each of the 32 codes, in place of parked_ratio |
| drift, drift_start, drift_ramp | 0, 1 s, 1 µs | fractional move of every divider frequency, ramped in |
| far_edges, far_parked | none | lock edges (low0, low_step, high0, high_step) and parked table at the other temperature, reached over the drift's ramp |
| held_step | 0 | vctrl step while the pump is disabled |
| current, r, cz, cp | 23.2 µA, 1 kΩ, 200 pF, 5 pF | pump and filter |
| preset_r | 1 kΩ | preset divider seen from vctrl |

The default edges put the trim window at codes 10 to 19 at 6.4 GHz and 9 to 14 at 5.6 GHz, with the lower edge moving a third as far per code as the upper, as the first divider did. The parked table is a B source in the deck, a piecewise-linear function of the code that the trim bits give, because OpenVAF takes no array parameters. The preset pulls vctrl through preset_r to VDD/2, or with preset_high or preset_low to 25 mV above or below it at 0.7 V, in proportion to VDD as the filter's divider does, and half as far with preset_half.

The logic's band rule is kept in elvquad/band.py, which every bench that picks a band uses. The logic counts pre over COUNT_WINDOW reference cycles for each band that its three-bit search tries, and the count equals the window when the ring runs at 16·f_ref. It takes the nearer of the two bands that bracket the target, the faster one on a tie. Where even band 7 counts more than the window, or band 0 less, that end band is taken if the count lies within that end's reach, and vctrl is then preset at the window's edge on the target's side. Otherwise calibration fails with cause 1. The reaches are the REACH register's reset values, which the module reads from rtl/elvquad_ctrl.sv. Each is what 25 mV moves that end band at its lowest measured Kvco, in 512ths of the target at that band's own end of the range (6.4 GHz for band 0, 5.6 GHz for band 7), and the logic scales it by COUNT_WINDOW. The lowest Kvco is taken over the conditions at which that band lies beyond its end of the range (band 0 below 6.4 GHz at ss and at ss at 0 °C, band 7 above 5.6 GHz at ff and at ff at 105 °C), because elsewhere the logic never consults that reach. Band 7 tunes least at ss (12.4 GHz/V, near 2.3 GHz), and a reach taken there would refuse band 7 at ff at 105 °C, 7.7 counts above the target. Counts closer than the scaled reach are within it, which leaves one count for the count's own resolution. For example, with the reset values (62 and 57) and a 128-cycle window, band 0 may count down to 114 and band 7 up to 141. The ring's figures that set them are in the module, and `python3 -m elvquad.band` checks them against the RTL. The run's maximum step is 50 ps, which is fine for the logic because the phases are integrated exactly and only edge timing is quantised.

Note that XSPICE's d_dff adds its rise_delay and fall_delay, 1 ns unless set, to clk_delay. The plant and run_loop.py set them to 1 ps with a clk_delay of 4 ps, so the detector's clock-to-output is 5 ps in both.

## Cold start

The startup bench (benches/startup.py) closes the plant above around elvquad_ctrl at each corner and condition and lets the logic calibrate from reset, at 350 and 400 MHz. It fits its own blocks there through elvquad/fits.py, and no first-cut value stands in for a block. The ring is measured at VDD/2 in every band that the band search tries at either reference, and with a line at ±25 mV in each band it picks. A band that was not measured takes a period linear in the code through the measured ones. Because vctrl is still a few millivolts low at the first band compares, a cold start can try a band that the search at VDD/2 did not. The bench then measures that band at VDD/2 and runs the case again, and a case that still sets an unmeasured band is a miss. The regulator, pump, detector and filter are the fits' own. `ELVQUAD_PARAMETERS=FILE` runs a parameter file as it is, with no fit, and a fitted.toml from an earlier run does for debugging.

The divider is fitted as the logic meets it, with the ilfd bench's watched lock tests (elvquad/trim.py):

| What | How | Plant |
|---|---|---|
| parked frequency | one parked run at each code that the logic's coarse trim visits at either reference (and at ss with the divider 3 % off), seven to nine codes | `parked`, a table over the 32 codes, linear between the measured ones |
| window at 6.4 GHz | lock tests outward from the first code that locks near the coarse code, two codes a step and then the code between | lock edges linear in the code, the upper edge crossing each frequency half a code below that window's low end and the lower edge half a code above its high end |
| window at 5.6 GHz | lock tests from the 6.4 GHz window's ends moved down two and one codes, each stepping until its end is found | as above |
| the move | the placed code at 16·f_ref locked again at the other end of 0 to 105 °C; where it fails, the window there from the near one's ends and the parked codes of the coarse trim there | `far_edges` with the near slopes through that window, and `far_parked` |

Where a window's end stays on the same code at both frequencies, the edge is taken to cross a quarter code either side of the half code, the middle of what the two windows allow. A parked code that the logic visits in a case but the fit did not measure is a miss, as for the bands. The fit and its record go to fitted.toml in the run folder, and the log prints the windows, the coarse codes, the edges and the parked codes.

| Case | Conditions | What it shows |
|---|---|---|
| cold_350, cold_400 | every | lock time, and the reference spur over the last microsecond |
| divider_3 | ss | the divider's parked table 3 % low, so the coarse trim lands 3 % high, and no lock flag before the lock state |
| move | every | the divider moved from the run's own temperature to the other end of 0 to 105 °C, ramped in over 2 µs from 10 µs; the loop must end locked |

The move runs at 350 MHz when it warms to 105 °C, because warming raises the lower lock edge most and the ring sits nearest that edge there, and at 400 MHz when it cools to 0 °C. Where the placed code still locks on the divider at the other temperature, the loop keeps its lock there, so the case passes on that lock test and its plant is not run. Otherwise the case runs with the divider's edges and parked table moving to their fit at the other temperature, and the loop must lose lock, calibrate again through AUTO_RECAL and end locked.

Each case must also end on a band that the logic can pick, which is the band that the rule gives, or where that is the nearer of the two that bracket 16·f_ref at the preset, either one where their distances differ by less than one prescaler count over the 128-cycle band window (50 MHz at the ring for 400 MHz). The ss ring's bands 0 and 1 sit 620 and 622 MHz from 6.4 GHz, so either is right there. An end band taken beyond the bracket must also be run with vctrl preset at the window's edge on the target's side, and no other case may use an edge preset. Where the rule finds no band within reach at either reference, the bench stops with the calibration failure before any case runs, as the logic would.

lock_time_us is the worst time from the release of reset to the last rise of the lock flag, which must hold to the end of the run (of the move case, to the start of the move). It is printed only when no case has a miss, and every case also fails if the flag rises outside the lock states. A cold run lasts 11.6 µs, so a lock at the 10 µs limit still leaves the half microsecond of settling and the microsecond of the spur's window. A later lock drops the spur alone, and spur_dbc is printed only when every case with a spur gave one and missed nothing. The spur comes from vreg's component at f_ref, taken over whole reference periods after a linear fit is removed, as 20·log10(Kvco·A/(2·f_ref)) with the Kvco of the band that the logic chose. A pump with neither mismatch nor leakage leaves no ripple in the model, and then no spur_dbc is given. At tt the first cut's pump with the pfdcp bench's worst window mismatch (`make startup-spur`) gave −116.4 dBc at 400 MHz with a 50 ps step and −117.3 dBc with 10 ps, while the same run with no mismatch gave −172.4 dBc, the model's own floor.

## Cold start results

Commit 80c84f8, `signoff sim signoff/elvquad.toml startup --corner C --at temp=T`, every group fitted at the condition (model fitted to the schematic). An edge preset is marked +25 or −25 mV. Every case passed, and the move case passed on its lock test at every condition, so it was not run on the plant.

| Condition | Band at 350 / 400 MHz | Lock time 350 / 400 MHz (µs) | Spur 350 / 400 MHz (dBc) | divider_3 | Move to, placed code | CPU-min (fits) |
|---|---|---|---|---|---|---|
| tt | 3 / 2 | 7.761 / 6.994 | −88.24 / −89.77 | | 105 °C, code 5 at 5.6 GHz locks | 4.17 (3.48) |
| ss | 1 / 0, +25 mV | 8.147 / 8.206 | −95.45 / −97.19 | locked at 8.206 µs | 0 °C, code 9 at 6.4 GHz locks | 3.96 (3.21) |
| ff | 7, −25 mV / 6 | 9.710 / 6.779 | −80.51 / −82.18 | | 105 °C, code 3 at 5.6 GHz locks | 4.72 (4.23) |
| ss at 0 °C | 0 / 0, +25 mV | 8.641 / 8.884 | −93.43 / −97.10 | locked at 8.886 µs | 105 °C, code 8 at 5.6 GHz locks | 4.68 (3.80) |
| ff at 105 °C | 7, −25 mV / 6 | 8.007 / 6.331 | −76.20 / −77.99 | | 0 °C, code 4 at 6.4 GHz locks | 3.51 (2.77) |

The divider as fitted in the same runs, with the edges at the input in GHz and the code c:

| Condition | Coarse code 350 / 400 MHz | Window at 5.6 / 6.4 GHz | Lower edge | Upper edge | Parked at code 16 (GHz) |
|---|---|---|---|---|---|
| tt | 8 / 10 | 4 to 8 / 5 to 12 | 3.900 + 0.200 c | 2.800 + 0.800 c | 3.557 |
| ss | 8 / 10 | 5 to 11 / 7 to 14 | 2.533 + 0.267 c | 3.800 + 0.400 c | 3.233 |
| ff | 7 / 9 | 2 to 6 / 3 to 9 | 3.867 + 0.267 c | 4.400 + 0.800 c | 3.860 |
| ss at 0 °C | 11 / 14 | 6 to 14 / 7 to 17 | 1.733 + 0.267 c | 1.200 + 0.800 c | 2.849 |
| ff at 105 °C | 3 / 5 | 2 to 5 / 3 to 7 | 3.400 + 0.400 c | 4.400 + 0.800 c | 4.807 |

The slopes come in steps of 0.8 GHz over a whole number of codes, because each is read from how far a window's end moves between the two references. They are what the logic meets at 5.6 and 6.4 GHz and between, not the edges of one code.

The coarse code lands on the top code of the window at tt and 350 MHz and at ff and 400 MHz, and two codes above it at ff and 350 MHz, because the parked divider runs well below TRIM_TARGET's 1.65 times the switched centre there (1.348 at tt and 1.158 at ff in the design review's DR-29). At tt and 350 MHz the first anchor (code 8) slips in acquire and the second search anchors on code 7. At ff and 350 MHz code 7 sits two codes above the window, and the anchor search at the edge preset tries seven codes before code 4 locks, which with the edge preset's wait puts the lock at 9.710 µs, 0.29 µs inside the limit. At tt and at ff at 105 °C a cold start at 400 MHz tried a band that the search at VDD/2 did not (bands 1 and 5), so the bench measured it and ran the case again. The fit costs 2.6 to 3.3 CPU-minutes of the divider's lock tests, most of it in the tests that lock, at about 13 CPU-seconds each.
