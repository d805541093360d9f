# Lindrel

Lindrel is a fractional-N frequency synthesizer IP on IHP SG13G2 for the sub-GHz bands of an
IEEE 802.15.4g smart-utility-network transceiver. A three-stage HBT ring oscillator runs at 1558
to 1856 MHz, and a CML divide-by-2 gives the quadrature LO at 779 to 928 MHz. The 64 MHz reference
drives a charge-pump loop of 2 MHz bandwidth. A first-order 24-bit accumulator sets the divide
ratio between 24 and 29, and a digital-to-time converter (DTC) delays each divider edge by the
accumulator's residue, so the phase detector sees an integer-N error. Sign-sign LMS trims the DTC
gain in the background.

```
ref ──► ref_buffer ───────────────────────────┬────► pfd ──► cp ──► lpf ──► vctrl
                                              │       ▲                      │
                                              ├─► sampler (trimmed clock)    ▼
                                              │       │ early          vco: ring_cell x3,
                          lindrel_ctrl ◄──────┘       │                ring_bias, vco_buffer
                          clk_dtc: accumulator,       │                      │
                          dtc_code, lms, offset ──code──► dtc ◄── divider ◄──┤
                          ──────────────── p[3:0] ──────────►  (2 CML 2/3,   ▼
                                                               d2s, 2 TSPC)  div2 ──► lo_buffer x2 ──► I, Q
```

## Results

Every figure comes from schematic netlists with estimated wire loads or from the model; no block
is drawn yet. Unless a row says otherwise, the figures come from the clean-clone run of `.ci/run`
on commit 9c0d242 (started 01:06), which ended SIGNOFF OPEN with exit 0 after 2155 s on 8 cores
and 240.0 CPU-minutes. Its loop, vco and ring benches read the same figures as the runs named in
the table, and the ring rows come from the ring benches as split after it. The clean-clone run on
5cbfb92, with the split ring benches, also ended SIGNOFF OPEN with exit 0 (32 of 68 items passed)
after 3018 s and 277.1 CPU-minutes, while other simulations shared the machine. The loop bench stops
the fast corner at its band choice, so the loop rows have no fast figure.

| Row | Limit | typ / slow / fast | Run |
|---|---|---|---|
| lock_typ, lock: frequency error | at most 5 ppm | 0.80 / 2.71 / no figure (stops at the band choice) | loop bench, settling runs, signoff sim on c535516 |
| lock_typ_phase, lock_phase: rms phase error at the PFD | at most 10 ps | 2.30 / 4.64 / no figure | loop bench, settling runs, signoff sim on c535516 |
| lock_static_offset (own row) | at most 100 ps | 18.1 / 20.3 / no figure | loop bench, settling runs, signoff sim on c535516 |
| ref_spur (stretch) | at most -45 dBc | -47.2 / -47.7 dBc / no figure | loop bench, settling runs, signoff sim on c535516 |
| power_active | at most 28 mW at typ | 18.7 mW | loop bench, ten-cycle run, signoff sim on c535516 |
| lock_typ_count, lock_count: divider cycles with a wrong count | 0 | 0 / 0 / no figure | loop bench, ten-cycle runs, signoff sim on c535516 |
| lock_typ_correction, lock_correction: cycles whose charge does not oppose the error | 0 | 0 / 0 / no figure | loop bench, ten-cycle runs, signoff sim on c535516 |
| lock_step_decay (own row): error after ten cycles over the 200 ps step | below 1 | 3.43 / 9.88 (both missed) / no figure | loop bench, ten-cycle runs, signoff sim on c535516 |
| osc_low | at most 1520 MHz | 1190.2 / 1063.6 / 1383.0 MHz | vco bench, settled readings (typ by make plots on 68a9919, slow and fast on 95c580e) |
| osc_high | at least 1900 MHz | 2781.6 / 2162.0 MHz / missed at fast, where band 15 stays below 0.6 V | vco bench, full-swing points only, as osc_low |
| osc_overlap | at least 15 MHz | 58.6 / 16.8 MHz / missed at fast, where bands 4 and 5 have no full-swing point | vco bench, full-swing points only, as osc_low |
| vco_swing_min (own row) | at least 0.6 V | 0.684 / 0.745 V / missed at fast, where points stop or leave full swing | vco bench, as osc_low |
| vco_gain_spread (own row) | at most 2 | 2.13 / 1.64 / 247.5, missed at typ and fast | vco bench, as osc_low |
| vco_band_reach (own row) | at least 0 MHz | 22.0 / 6.3 MHz / missed at fast | vco bench, as osc_low |
| vco_gate_stress (own row) | at most 1.65 V | 1.508 / 1.486 / 1.566 V | vco bench, as osc_low |
| ring_latch_ratio (own row) | at most 0.7 | 0.529 / 0.531 / 0.526 | ring bench, signoff sim on 3d6a7c7 |
| ring_low_loop_gain (own row) | at most 0.5 | 9.61 / 6.58 / 16.9 (missed) | ring bench, as above |
| ring_cm_loop_gain (own row) | at most 0.5 | 1.79 / 0.505 / 39.6 (missed) | ring bench, as above |
| ring_small_signal_growth (own row) | above 1.1 | 1.187 / 1.156 / 1.207 | ring bench, as above |
| ring_settle_ns (own row) | at most 20 ns | over 25 ns at every corner, band 0 at the floor (missed; band 15 at the top 18 and 17 ns at typ and slow) | ring_history bench, signoff sim on 47e550d |
| ring_history_spread_pct (own row) | at most 0.5% | 1.82 / 3.41% at typ and slow, missed; no row at fast, where band 15 at the top stays below 0.6 V in every history | ring_history bench, as above |
| reset_gate_stress (own row) | at most 1.65 V | 1.610 / 1.642 / 1.747 V, missed at fast, where the held pump drives vctrl to 2.54 V | reset bench, 25 ps step limit (clean-clone run on 9c0d242) |
| dtc_range | at least 700 ps | 1002 / 1294 / 764 ps | dtc bench |
| divider_ratios (own row) | 0 | 0 / 0 / 0 | divider bench |
| bias_current_low, bias_current_high (own rows) | 40 to 60 uA | 50.8 / 55.1 / 43.5 uA | bias bench |
| bias_startup, bias_startup_time (own rows) | 0, at most 1 us | 0, 0.12 / 0.18 / 0.08 us | bias bench |
| div2_swing (own row) | at least 0.2 V | 0.363 / 0.416 / 0.294 V | div2 bench |
| div2_quadrature, div2_ratio (own rows) | at most 1.5 degrees, 1 MHz | 0.08 degrees, 0.008 MHz at worst | div2 bench |
| lo_swing (own row) | at least 0.4 V | 0.534 / 0.613 / 0.428 V | lo_buffer bench |
| lo_quadrature, lo_quadrature_mismatch (own rows) | at most 2 degrees | 0.08 degrees at worst; 0.66 degrees, worst of five mismatch samples at typ | lo_buffer bench |
| ref_duty (own row) | 30 to 70% | 39.8 / 37.4 / 41.7% | ref_buffer bench |
| ref_delay_push (own row) | at most 750 ps/V | 515 / 670 / 405 ps/V | ref_buffer bench |
| pfd_reset_width (own row) | at least 550 ps | 853 / 1190 / 618 ps | pfd bench |
| pfd_window (own row) | 300 to 800 ps | 530 / 745 / 380 ps | pfd bench, nearer edge |
| sampler_offset (own row) | at most 50 ps | 2.4 / 12.2 / 1.5 ps | pfd bench |
| sampler_trim_step (own row) | 1.18 to 3.3 ps | 1.58 / 2.57 / 1.02 ps, missed at fast | pfd bench |
| static_offset (own row), PFD and pump | at most 100 ps | 24 / 27 / 24 ps | pfd_cp bench, worst of x0.7 and x1.4 |
| cp_mismatch (own row) | at most 6% | 7.1 / 9.6 / 4.0%, missed at typ and slow | cp bench, top of the window |
| cp_leakage (own row) | at most 2 nA | 0.016 / 0.022 / 0.015 nA | cp bench |
| logic_bench, failed checks | 0 | 0 of 51 | logic bench, model on stand-in parameters |
| logic_reset, unknown output bits | 0 | 0 | logic bench, Icarus |
| spur, bw_low, bw_high, peaking, relock, ripple rows | as specified | see below and the pending list; the characterisation stops at fast | model bench |

The model rows read as follows, every figure from the model with parameters characterised on the
schematic at the corner, whose tuning run reads each band after it settles at the window top
(model bench, clean-clone run on 9c0d242). At fast the characterisation stops, because no band
of its tuning run keeps full swing at two vctrl points.

| Row | typ | slow |
|---|---|---|
| spur | -39.3 dBc | -37.1 dBc |
| channels without lock | 0 | 0 |
| bw_low, bw_high | 1.69, 2.61 MHz | 1.33, 3.93 MHz |
| peaking | 1.52 dB | 1.59 dB |
| ripple_avdd, ripple_vcore | 493, 18.0 ps | 72, 27.0 ps |
| relock | 4.84 us | 7.45 us |
| cold start | 30.7 us | 32.2 us |
| CPU a channel | 0.045 s | 0.051 s |

With mismatch at typ, samples 1 to 4 read a spur of -28.9, -29.8, -36.7 and -39.3 dBc, and
sample 5 stops in its characterisation.

Every row that is missed or has no figure stands in `signoff/pending` with its reason, among them
jitter, standby current, the flow rows, model agreement and lock at slow and fast.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top netlist `lindrel.spice` |
| `rtl/` | lindrel_ctrl, the fractional path in synthesisable SystemVerilog |
| `model/` | real-number model of the analog blocks around lindrel_ctrl, its Verilator bench and Python harness |
| `benches/` | ngspice testbenches, the loop script and its measurement code |
| `signoff/` | the sign-off configuration, the locked specification rows and the pending list |
| `tests/` | tests of the measurement code and of the logic |
| `doc/` | datasheet, design review, design failures, and the scripts that draw the plots |

## Running it

The closed loop at the typical corner, with the lock-transient plot:

    make loop

The ten-cycle transistor run alone, from the end of an earlier loop folder's settling run (for
design work; the loop bench always runs both parts):

    make ten-cycle CORNER=typ FROM=build/signoff/lindrel/spec/loop/typ

The tests, then the whole sign-off, then the pending list:

    make test

`make test` is what CI runs. `.ci/run` installs the packages first, and prints CI's wall time and
the CPU time of everything it ran, and `make signoff` prints the CPU seconds of every bench run
(cpu_s) after the verdict. `make signoff` lets 17 runs go at once (`JOBS`), so the loop runs start
with the first ones, and the loop bench asks for nice -10, so its simulations keep their cores
while the shorter runs share the rest. The settling run pauses where its judged window begins and
goes on, and the ten-cycle run starts from the state it writes there.

The plan allows the sign-off run 200 CPU-minutes, so that CI fits 120 minutes on 2 cores. The
clean-clone run on 9c0d242 took 240.0, so a whole run on 2 cores has not been made. Its bench
runs took, in CPU-minutes against each budget:

| Benches | Three corners | Budget |
|---|---|---|
| loop (fast stops at its band choice) | 79.3 | 90 |
| vco and ring | 41.3 | 30 |
| model, with five mismatch samples (fast and sample 5 stop early) | 46.7 | 40 |
| other block benches, reset and logic | 63.3 | 40 |

ngspice reports its analysis times as wall-clock, so the loop's minutes recorded before this run
overstated its CPU. Other targets are
`make plots` (tuning curves), `make rtl-test` (the logic's alignment, reset and preset
tests in Icarus, the preset test in Verilator too) and `make ring-sweep CORNER=typ` (the ring
bench's settle and history checks at every band and both window ends, 22 minutes at typ on two
cores, outside CI).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator 5 (the model), Python 3 with NumPy and
pytest (matplotlib for the plots), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. The sign-off runs every bench at the typical, slow and fast corners and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row,
block and planted fault not met or not built yet with its reason.
