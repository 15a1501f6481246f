# Loop sizing and the decimator ROM

The passive loop of Eurza is sized on the real-number model (`model/eurza_model.sv`), which solves the charge equations of both sides of the network in every phase and runs the controller RTL with the ROM in `rtl/eurza_weights.sv`. C1 stays at 102 units a side, because it is the coarse DAC and a larger C1 would break the input's settling through 10 kΩ in 8 cycles. C2, C3, the units of C3 whose bottom plate sits on node 2 (C3F) and the two Cr capacitors are all drawn from the same 80 fF cell.

## Loop sizes

| capacitor | units a side | note |
|---|---|---|
| C1 | 102 | segments of 3, 6, 12, 24, 48, 3, 3 and 3 units |
| C2 | 40 | was 56 |
| C3 | 36 | was 24; 7 units have their bottom plate on node 2 (was 5) and 29 on ground |
| Cr2 | 1 | |
| Cr3 | 2 | was 1 |

That is 181 units a side, against 184 before. The sizes are drawn in `cells/capacitor_network.sch`, each unit as its own instance, and `model/design_params.py` holds the same table for the design estimates.

## The SAR leaves node 2 at rest

During the SAR the chain joins node 3 to node 1 alone, and node 2 keeps the level that its own reset switch gave it. P1 stays open outside the loop cycles, so neither Cr switch joins node 2 to the others either. After the handoff the residue of the SAR therefore sits on nodes 1 and 3 only, and node 2 starts at the loop's steady state. With nodes 1 to 3 joined, the previous loop left 23.8 mV of residue on nodes 2 and 3 at +0.1234 V (tt, 1.7 V), and the first 38 fine decisions were all 0 while nodes 2 and 3 drained through Cr2 and Cr3 (design review DR43). In transistor conversions of +0.1234 V at tt with the new sizes, `signoff sim signoff/eurza.toml convert --corner tt_27C_1v80 --at vin=0.1234` (extracted comparator, schematic front end), node 2 kept 24.5 mV while P1 still joined it during the SAR, and 6.0 mV (coupled through C3F) once P1 stayed open, with node 3 at 29.6 mV.

This change was tried on the model before it was built, with the model as it then stood (network reset, Cr openings and a comparator drawn per decision, design estimates of the 56/24/5/1/1 loop). The trial used a scratch copy of the model with the SAR's joined groups changed, and refitted a ROM for each case.

| handoff | fine INL, worst over corners and box (LSB) | fine rms (LSB) | noise at ss_100C_1v70 | noise at ff_100C_1v90 |
|---|---|---|---|---|
| nodes 1 to 3 joined (as built before) | 0.768 | 0.203 | 147.4 µV | 160.8 µV |
| nodes 1 and 3 joined, node 2 reset on its own (built) | 0.524 | 0.222 | 138.4 µV | 155.4 µV |
| the charge of nodes 2 and 3 moved onto node 1 at the handoff | 0.509 | 0.137 | 128.7 µV | 141.3 µV |

The last row is a bound and cannot be built. It needs charge to move from nodes 2 and 3 to node 1, which closing passive switches cannot do, since sharing only equalizes voltages. Resetting nodes 2 and 3 at the handoff instead would throw their share of the residue away, and the decimator would then have to multiply the fine result by C_total/C_1 (about 2), doubling its quantization error and noise. Node 2's own reset adds a kT/C draw on node 2, which the model counts (`noise_reset2_v`).

## Sweep

You can repeat the sweep with `make model-sweep` (`model/sweep.py`). Every figure of the sweep comes from the model with design-estimate parameters written by `model/design_params.py`, not from extracted or transistor-level parameters. Those estimates take the kit's MIM capacitance at each corner (80.9 fF a unit typical, 93.7 fF high, 68.5 fF low), 1.6 fF of bottom plate to substrate a unit, 0.21 pF of comparator input on node 3, the switch and wire loads of `netlist/eurza.spice`, kT/C of each switching event, and 73 µV of comparator noise at node 3 split over the frame, three bands and each decision as the extracted spectrum splits it. The ss corners use the high MIM corner and the ff corners the low one.

For each candidate the sweep fits a ROM on 81 training points (three MIM corners by a 3 x 3 x 3 grid of ±4 % on Cr2, Cr3 and C3, each with its own C1 mismatch seed, 800 noisy conversions each) and then measures:

- the fine INL, the peak error of a noiseless ramp over every 14-bit code without mismatch, each code judged against the ideal quantizer before the best-fit line, at the five corner estimates and at the four corners of the ±4 % box on Cr and C3 at typical (the worst is given with where it occurred);
- the rms of that error at its worst estimate, which is a steadier figure of merit than the peak, because the peak comes from a few codes and moves in steps of one code (0.25 LSB);
- the INL of the same ramp with C1 mismatch seeds 1 and 2 at typical;
- the noise at all five corners with the candidate's own ROM, pooled over 8,000 conversions at 16 inputs across one coarse step, with each source's part (the total less the run without it, on the same draws) and C_total/C_sample.

INL is in LSBs at 12 bits (0.439 mV) and noise in µV rms at the input.

| # | C2 | C3 | C3F | Cr2 | Cr3 | units a side | C_total/C_sample | fine INL, worst | fine rms | INL, seeds 1 and 2 | noise, ss_100C_1v70 | noise, worst corner |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 56 | 24 | 5 | 1 | 1 | 184 | 1.96 | 0.773 (Cr -4 %, C3 -4 %) | 0.228 | 0.553, 0.554 | 148.7 | 163.3 (ff_100C_1v90) |
| 1 | 48 | 24 | 5 | 1 | 1 | 176 | 1.87 | 0.765 (Cr +4 %, C3 -4 %) | 0.232 | 0.720, 0.737 | 144.5 | 158.6 (ff_100C_1v90) |
| 2 | 40 | 24 | 5 | 1 | 1 | 168 | 1.79 | 1.014 (Cr +4 %, C3 -4 %) | 0.236 | 0.785, 0.749 | 141.3 | 152.0 (ff_100C_1v90) |
| 3 | 48 | 20 | 4 | 1 | 1 | 172 | 1.83 | 1.011 (Cr +4 %, C3 +4 %) | 0.219 | 0.548, 0.558 | 141.8 | 154.8 (ff_100C_1v90) |
| 4 | 56 | 36 | 7 | 1 | 2 | 197 | 2.09 | 1.016 (Cr -4 %, C3 +4 %) | 0.231 | 0.798, 0.812 | 144.3 | 154.9 (ff_100C_1v90) |
| 5 | 48 | 36 | 7 | 1 | 2 | 189 | 2.01 | 1.023 (Cr -4 %, C3 +4 %) | 0.236 | 0.802, 0.804 | 140.0 | 151.7 (ff_100C_1v90) |
| 6 | 40 | 36 | 7 | 1 | 2 | 181 | 1.93 | 1.017 (Cr +4 %, C3 -4 %) | 0.252 | 0.795, 0.819 | 135.7 | 147.2 (ff_100C_1v90) |
| 7 | 40 | 36 | 5 | 1 | 2 | 181 | 1.93 | 1.518 (Cr -4 %, C3 +4 %) | 0.270 | 0.786, 0.718 | 144.4 | 155.4 (ff_100C_1v90) |
| 8 | 40 | 36 | 9 | 1 | 2 | 181 | 1.93 | 1.015 (Cr +4 %, C3 -4 %) | 0.253 | 0.964, 0.971 | 137.5 | 146.9 (ff_100C_1v90) |
| 9 | 32 | 36 | 7 | 1 | 2 | 173 | 1.84 | 1.019 (Cr +4 %, C3 -4 %) | 0.267 | 0.982, 0.992 | 133.8 | 145.5 (ff_100C_1v90) |
| 10 | 40 | 48 | 10 | 1 | 2 | 193 | 2.05 | 1.019 (Cr +4 %, C3 -4 %) | 0.262 | 0.793, 0.813 | 144.8 | 154.0 (ff_100C_1v90) |
| 11 | 56 | 48 | 10 | 1 | 2 | 209 | 2.22 | 1.255 (Cr -4 %, C3 +4 %) | 0.246 | 0.781, 0.761 | 152.3 | 161.7 (ff_100C_1v90) |
| 12 | 40 | 54 | 11 | 1 | 3 | 200 | 2.12 | 1.011 (Cr -4 %, C3 +4 %) | 0.264 | 1.025, 1.059 | 147.7 | 157.1 (ff_100C_1v90) |
| 13 | 112 | 48 | 10 | 2 | 2 | 266 | 2.81 | 1.015 (Cr -4 %, C3 -4 %) | 0.225 | 0.800, 0.797 | 158.5 | 171.1 (ff_100C_1v90) |

Candidate 0 is the previous loop with node 2 out of the SAR. Candidate 6 is drawn. It has the lowest noise of the candidates whose INL with mismatch stays near 0.8 LSB, and it uses fewer units than the previous loop. A smaller C2 lowers C_total/C_sample and with it the reset and comparator parts, and it drains node 2 faster through Cr2, but below 40 units (candidate 9) the INL with mismatch rises to 1 LSB. Doubling Cr3 with C3 grown to keep Cr3/C3 near 0.05 cuts the Cr3 part from about 91 to 60 µV at ss_100C_1v70. Growing C2 and C3 further (candidates 11 and 13) raises C_total/C_sample to 2.2 and 2.8, and the comparator part grows with it faster than the Cr parts fall. A feedforward share near a fifth of C3 stays best (candidates 6 to 8).

### Parts of the noise at every corner

Each part is the total less the run without that source, on paired draws, in µV rms at the input, signed where the difference of the two variances comes out negative. The shared part is what no single source holds: the code's own quantization error, which any noise turns into a spread from one conversion to the next. The chain part (JN's opening) is small and is not resolved at 8,000 conversions, so it scatters by about ±15 µV.

| # | corner | C_total/C_sample | total | reset | chain | Cr2 | Cr3 | comparator | shared |
|---|---|---|---|---|---|---|---|---|---|
| 0 | tt_27C_1v80 | 1.96 | 145.6 | 47.7 | -20.2 | 44.3 | 88.0 | 70.8 | 67.9 |
| 0 | ss_100C_1v70 | 1.95 | 148.7 | 48.0 | -13.2 | 44.2 | 91.3 | 71.2 | 67.9 |
| 0 | ss_m20C_1v70 | 1.95 | 134.6 | 42.9 | -17.2 | 39.6 | 76.7 | 70.7 | 64.2 |
| 0 | ff_100C_1v90 | 1.96 | 163.3 | 58.6 | 5.1 | 48.9 | 105.0 | 73.0 | 66.8 |
| 0 | ff_m20C_1v90 | 1.96 | 145.2 | 49.1 | -14.3 | 47.7 | 88.4 | 70.9 | 61.5 |
| 1 | tt_27C_1v80 | 1.87 | 142.3 | 47.8 | 15.0 | 46.8 | 84.1 | 76.1 | 51.6 |
| 1 | ss_100C_1v70 | 1.87 | 144.5 | 48.2 | 8.5 | 45.3 | 86.5 | 74.6 | 58.1 |
| 1 | ss_m20C_1v70 | 1.87 | 131.0 | 45.0 | 17.5 | 40.9 | 71.2 | 77.8 | 45.2 |
| 1 | ff_100C_1v90 | 1.88 | 158.6 | 60.4 | 12.9 | 54.9 | 100.4 | 72.7 | 54.4 |
| 1 | ff_m20C_1v90 | 1.88 | 141.4 | 48.2 | 15.9 | 47.3 | 82.9 | 73.6 | 53.8 |
| 2 | tt_27C_1v80 | 1.79 | 137.5 | 47.1 | 8.0 | 49.0 | 77.3 | 63.6 | 64.9 |
| 2 | ss_100C_1v70 | 1.78 | 141.3 | 49.5 | 17.2 | 49.2 | 81.0 | 64.9 | 63.4 |
| 2 | ss_m20C_1v70 | 1.78 | 128.0 | 41.9 | 16.0 | 39.3 | 66.2 | 61.3 | 68.5 |
| 2 | ff_100C_1v90 | 1.80 | 152.0 | 54.2 | 12.9 | 51.9 | 91.3 | 63.5 | 70.3 |
| 2 | ff_m20C_1v90 | 1.80 | 135.2 | 45.4 | -15.7 | 41.9 | 73.8 | 60.6 | 74.9 |
| 3 | tt_27C_1v80 | 1.83 | 137.9 | 50.7 | -11.1 | 41.4 | 80.6 | 67.9 | 61.1 |
| 3 | ss_100C_1v70 | 1.83 | 141.8 | 53.0 | 8.1 | 47.9 | 84.7 | 71.0 | 52.1 |
| 3 | ss_m20C_1v70 | 1.83 | 127.8 | 41.0 | -5.7 | 40.7 | 70.1 | 69.7 | 57.0 |
| 3 | ff_100C_1v90 | 1.84 | 154.8 | 57.8 | 9.3 | 53.0 | 97.5 | 66.4 | 61.7 |
| 3 | ff_m20C_1v90 | 1.84 | 138.0 | 50.9 | 16.1 | 46.0 | 81.6 | 70.2 | 50.0 |
| 4 | tt_27C_1v80 | 2.09 | 141.6 | 48.4 | -14.6 | 41.9 | 70.6 | 84.0 | 64.2 |
| 4 | ss_100C_1v70 | 2.09 | 144.3 | 49.3 | -16.6 | 46.8 | 72.6 | 82.4 | 66.5 |
| 4 | ss_m20C_1v70 | 2.09 | 133.5 | 41.3 | 11.4 | 40.5 | 61.6 | 84.1 | 59.0 |
| 4 | ff_100C_1v90 | 2.10 | 154.9 | 60.6 | 2.1 | 51.2 | 83.2 | 80.6 | 65.3 |
| 4 | ff_m20C_1v90 | 2.10 | 139.9 | 45.3 | -8.7 | 39.6 | 67.0 | 82.9 | 68.2 |
| 5 | tt_27C_1v80 | 2.01 | 138.1 | 46.4 | -6.9 | 48.4 | 64.1 | 80.7 | 63.4 |
| 5 | ss_100C_1v70 | 2.00 | 140.0 | 52.3 | 8.0 | 44.7 | 63.1 | 81.3 | 64.9 |
| 5 | ss_m20C_1v70 | 2.00 | 129.4 | 44.5 | -11.2 | 41.3 | 54.0 | 81.1 | 60.7 |
| 5 | ff_100C_1v90 | 2.02 | 151.7 | 59.5 | -7.8 | 56.5 | 78.4 | 78.2 | 63.9 |
| 5 | ff_m20C_1v90 | 2.02 | 137.8 | 47.4 | 3.4 | 47.7 | 65.9 | 80.2 | 60.5 |
| 6 | tt_27C_1v80 | 1.93 | 134.7 | 51.6 | 15.2 | 48.1 | 60.5 | 79.2 | 54.8 |
| 6 | ss_100C_1v70 | 1.92 | 135.7 | 48.0 | 11.8 | 45.9 | 60.2 | 76.5 | 66.3 |
| 6 | ss_m20C_1v70 | 1.92 | 126.0 | 39.2 | 7.8 | 38.5 | 52.5 | 79.0 | 61.6 |
| 6 | ff_100C_1v90 | 1.93 | 147.2 | 55.2 | -14.0 | 55.2 | 70.8 | 77.1 | 69.6 |
| 6 | ff_m20C_1v90 | 1.93 | 133.3 | 43.6 | 10.1 | 45.4 | 58.2 | 77.5 | 65.7 |
| 7 | tt_27C_1v80 | 1.93 | 141.8 | 40.9 | -12.8 | 47.8 | 58.7 | 79.5 | 80.9 |
| 7 | ss_100C_1v70 | 1.92 | 144.4 | 44.5 | -10.5 | 48.6 | 63.1 | 79.8 | 79.2 |
| 7 | ss_m20C_1v70 | 1.92 | 134.8 | 41.7 | 7.8 | 43.5 | 53.7 | 82.8 | 69.0 |
| 7 | ff_100C_1v90 | 1.93 | 155.4 | 57.3 | 9.8 | 57.7 | 76.9 | 82.5 | 68.7 |
| 7 | ff_m20C_1v90 | 1.93 | 142.4 | 45.0 | 10.9 | 46.3 | 63.5 | 82.7 | 71.5 |
| 8 | tt_27C_1v80 | 1.93 | 134.4 | 46.1 | 7.9 | 42.9 | 56.8 | 65.5 | 80.7 |
| 8 | ss_100C_1v70 | 1.92 | 137.5 | 49.9 | 8.8 | 49.3 | 61.3 | 66.7 | 75.4 |
| 8 | ss_m20C_1v70 | 1.92 | 126.9 | 36.3 | -0.9 | 37.9 | 49.3 | 65.3 | 81.5 |
| 8 | ff_100C_1v90 | 1.93 | 146.9 | 51.6 | -12.0 | 53.5 | 68.5 | 68.4 | 82.7 |
| 8 | ff_m20C_1v90 | 1.93 | 134.9 | 48.5 | 7.9 | 44.1 | 58.8 | 65.5 | 78.1 |
| 9 | tt_27C_1v80 | 1.84 | 132.6 | 44.2 | -12.3 | 49.7 | 55.9 | 83.1 | 57.1 |
| 9 | ss_100C_1v70 | 1.84 | 133.8 | 45.0 | -16.9 | 46.6 | 57.7 | 81.8 | 62.9 |
| 9 | ss_m20C_1v70 | 1.84 | 123.6 | 35.1 | 7.3 | 39.3 | 47.0 | 82.9 | 58.0 |
| 9 | ff_100C_1v90 | 1.85 | 145.5 | 58.2 | -10.6 | 58.5 | 64.9 | 79.5 | 62.8 |
| 9 | ff_m20C_1v90 | 1.85 | 131.8 | 45.9 | -13.1 | 46.9 | 50.7 | 80.3 | 65.0 |
| 10 | tt_27C_1v80 | 2.05 | 142.3 | 48.1 | -12.6 | 46.9 | 61.3 | 82.2 | 73.4 |
| 10 | ss_100C_1v70 | 2.05 | 144.8 | 50.9 | -9.1 | 47.6 | 59.2 | 80.2 | 79.1 |
| 10 | ss_m20C_1v70 | 2.05 | 134.5 | 42.2 | 13.3 | 43.5 | 49.8 | 77.4 | 76.0 |
| 10 | ff_100C_1v90 | 2.06 | 154.0 | 58.1 | -7.0 | 55.0 | 73.0 | 87.0 | 67.0 |
| 10 | ff_m20C_1v90 | 2.06 | 141.6 | 49.7 | 9.1 | 48.0 | 61.5 | 90.1 | 57.5 |
| 11 | tt_27C_1v80 | 2.22 | 148.0 | 49.0 | -19.6 | 46.0 | 66.2 | 88.4 | 74.7 |
| 11 | ss_100C_1v70 | 2.21 | 152.3 | 56.8 | 12.2 | 51.1 | 72.8 | 90.0 | 61.6 |
| 11 | ss_m20C_1v70 | 2.21 | 140.9 | 44.5 | 6.1 | 38.7 | 60.6 | 89.1 | 68.9 |
| 11 | ff_100C_1v90 | 2.23 | 161.7 | 60.4 | -6.6 | 54.9 | 84.0 | 89.2 | 67.3 |
| 11 | ff_m20C_1v90 | 2.23 | 146.3 | 47.3 | -15.1 | 39.2 | 65.9 | 87.7 | 76.3 |
| 12 | tt_27C_1v80 | 2.12 | 144.9 | 53.7 | -6.1 | 45.1 | 51.0 | 92.1 | 71.0 |
| 12 | ss_100C_1v70 | 2.12 | 147.7 | 49.8 | 14.8 | 52.4 | 57.8 | 94.0 | 64.7 |
| 12 | ss_m20C_1v70 | 2.12 | 136.6 | 38.4 | -15.9 | 39.6 | 45.3 | 94.0 | 70.6 |
| 12 | ff_100C_1v90 | 2.13 | 157.1 | 61.6 | 8.5 | 58.2 | 65.7 | 89.8 | 71.0 |
| 12 | ff_m20C_1v90 | 2.13 | 145.7 | 51.8 | 16.2 | 51.9 | 56.5 | 92.9 | 61.4 |
| 13 | tt_27C_1v80 | 2.81 | 155.9 | 59.1 | -14.9 | 34.1 | 80.8 | 95.6 | 64.9 |
| 13 | ss_100C_1v70 | 2.81 | 158.5 | 62.3 | -3.0 | 35.8 | 84.5 | 95.9 | 60.2 |
| 13 | ss_m20C_1v70 | 2.81 | 146.4 | 49.0 | -15.1 | 30.0 | 70.8 | 96.0 | 64.2 |
| 13 | ff_100C_1v90 | 2.82 | 171.1 | 70.1 | -13.7 | 44.0 | 97.9 | 96.5 | 61.0 |
| 13 | ff_m20C_1v90 | 2.82 | 156.2 | 58.9 | -9.2 | 35.4 | 81.9 | 96.1 | 61.7 |

## Best figures and the aim of 120 µV and 0.8 LSB

On these design estimates the best buildable loop gives 135.7 µV at ss_100C_1v70 and 147.2 µV at ff_100C_1v90. On the parameters extracted from the circuit it gives 130.9 and 141.3 µV (below). At ff_100C_1v90 the parts are, in µV rms, reset 55.0, chain 7.9, Cr2 59.1, Cr3 69.8, comparator 71.2 and shared 58.8. To reach 120 µV the variance there must fall by 5,600 µV². Removing the comparator entirely would free only 5,100 µV². Halving both the comparator part and the Cr3 part would give about 112 µV, but each costs more than it gives:

- The comparator's noise at node 3 is 68.7 µV at ff_100C_1v90, of which 60.2 µV is drawn at each decision (thermal noise in the preamplifier's bandwidth). Halving it needs about four times stage 1's transconductance at the same bandwidth, about 170 µA more stage-1 current, or 300 µW. That breaks the 400 µW power row.
- Halving the Cr3 part needs Cr3 four times larger with C3 grown to keep Cr3/C3. That raises C_total/C_sample to about 3, and the reset and comparator parts with it (candidates 12 and 13 show the trend).

The 120 µV aim is therefore out of reach for this architecture within its power, and it stands in `signoff/pending` with these figures. The specification's 150 µV at ss_100C_1v70 has 19 µV of margin.

The fine INL is the loop's own quantization pattern, a few codes at ±3 (0.75 LSB) among codes that are mostly within ±1. With mismatch the extracted loop reads 0.81 to 0.87 LSB, above the aim of 0.8 and below the row's 1 LSB. A smaller peak needs more effective cycles, which the charge-moving handoff above would give and no passive switch can.

## ROM

`make rom` refits the ROM for the drawn sizes. It first runs the model bench once at each of the five corners without mismatch (`signoff sim model/rom.toml ratios`), which extracts the loop parameters from the transistor netlists, then runs `model/fit_rom.py --spread 4` on the five parameter files. Each corner is spread over a 3 x 3 x 3 grid of ±4 % on Cr2, Cr3 and C3 apart, because an error in the P1 transfer moves Cr2 alone, each point with its own C1 mismatch draw. 1500 noisy conversions are taken at each of the 135 points, with inputs drawn uniformly over ±0.9 V from fixed seeds. The fit solves for the 128 weights and the two base terms by least squares against the ideal fine result (ideal CODE minus (k-1)·512), then rounds them to 1/64 of a 14-bit LSB. The residual over the noisy training set is 1.22 codes rms (6.70 codes at peak), and the same command always writes the same file. Without `--params`, `model/fit_rom.py` trains on the design estimates instead. `make rom` took 5 min 21 s of CPU and 3 min 21 s of wall time.

## Model INL and noise on the extracted loop

These figures come from `signoff sim signoff/eurza.toml model --samples 2` at the five corners, run after `make rom`. Its sampled runs extract the loop with the mismatch sample and run `model/run.py inl` against the same corner without mismatch, and its unsampled runs run the noise with its parts.

| corner | INL, samples 1 and 2 (LSB) | noise (µV rms) | 95 % upper bound | noise, samples 1 and 2 | reset | chain | Cr2 | Cr3 | comparator | shared |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.861, 0.810 | 125.6 | 126.5 | 125.8, 125.5 | 44.1 | 8.6 | 48.9 | 57.8 | 65.5 | 61.2 |
| ss_100C_1v70 | 0.857, 0.835 | 130.9 | 131.8 | 130.5, 129.5 | 46.8 | 11.4 | 53.0 | 59.9 | 68.3 | 61.3 |
| ss_m20C_1v70 | 0.842, 0.814 | 115.2 | 115.9 | 116.0, 116.1 | 38.2 | 4.7 | 43.6 | 50.1 | 63.7 | 57.5 |
| ff_100C_1v90 | 0.866, 0.828 | 141.3 | 142.3 | 141.0, 139.4 | 55.0 | 7.9 | 59.1 | 69.8 | 71.2 | 58.8 |
| ff_m20C_1v90 | 0.848, 0.808 | 123.7 | 124.5 | 123.8, 124.2 | 45.3 | 7.2 | 49.2 | 58.9 | 65.3 | 55.2 |

The comparator's noise at node 3, integrated from 1 Hz, is 51.1 µV (ss_m20C_1v70) to 68.7 µV (ff_100C_1v90), of which about 15.5 µV holds for a frame. The loaded ratios at tt are Cr2/C1 0.0108 (with Cr2's transfer through P1), Cr2/C2 0.0273 and Cr3/C3 0.0538.

## Trim search in input short

In MODE 01 the tester weights the 128 BIT values with the ROM and picks the TRIM whose result lies nearest FINE = 512. `model/run.py trim` shows this with five comparator offsets across the trim range, four conversions a code, noise on. The table below was made with the ROM and loop before the resize. The trim rows themselves come from the transistor trim bench (README, "Tester modes").

| offset (mV) | chosen TRIM | residual (mV) | best TRIM | residual (mV) |
|---|---|---|---|---|
| -9.7 | 0 | -0.20 | 0 | -0.20 |
| -5.2 | 4 | -0.45 | 4 | -0.45 |
| 0.4 | 8 | 0.40 | 8 | 0.40 |
| 3.1 | 11 | -0.46 | 11 | -0.46 |
| 9.4 | 15 | 1.09 | 15 | 1.09 |

The residual is the threshold at node 3 left with that code. An offset of +9.4 mV lies beyond the reach of code 15, which is why its residual exceeds half a step (design review DR26).

## Running the model

| command | what it does |
|---|---|
| `python3 model/run.py convert --params FILE --vin V [--mode M] [--trim T]` | one noiseless conversion, prints `code`, `coarse` and `fine` |
| `python3 model/run.py inl --params FILE --nominal FILE --out DIR [--ramp-seed N]` | two ramps over every 14-bit code at seeded places within each code, prints `inl_lsb12`, `inl_fine_lsb12` and `inl_mismatch_lsb12`, writes `inl.csv` |
| `python3 model/run.py noise --params FILE --out DIR [--frames N] [--parts]` | N conversions (at least 500) at each of 16 inputs across a coarse step, pooled, with the 95 % upper bound; `--parts` also runs without each source and prints each part, writes `noise.csv` |
| `python3 model/run.py trim --params FILE --out DIR` | the MODE 01 trim search at five offsets, writes `trim.csv` |
| `python3 model/design_params.py --out FILE [--mismatch-seed N] [--cap high]` | a design-estimate parameter file |

Every command builds the model with Verilator into the folder given by `--build`, or into a temporary folder, and reuses a build there that is newer than its sources. The model bench builds into its own run folder, so every signoff run builds afresh. Add `--simulator icarus` to run the same bench in Icarus, which gives identical codes. A conversion takes about 0.15 ms of CPU under Verilator. The model needs `+params=FILE` and stops if the file is missing a name, repeats one or holds a line that is not `name value`.

Because Icarus 13 rejects array parameters, the Icarus build reads a copy of the weight package in which WEIGHT is a `const` package variable with the same values.
