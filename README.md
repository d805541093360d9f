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
is drawn yet. The figures come from the clean-clone run of `.ci/run` on 95cb544 (empty HOME,
8 cores), which ended SIGNOFF OPEN with exit 0 and 43 of 69 items passed, after 3626 s and
429.9 CPU-minutes (419.2 in the bench runs). The ring is the second redesign attempt with the bias
repairs (divided base coupling, 101 pF on vbn, the replica loop held through standby, a stronger
raised copy of vctrl); the failure notes keep the three attempts. Its tail reference ib_ring is
30% PTAT and 70% V_be over rppd, flat within 2% over temperature, and the vco bench takes it from
the bias block.

| Row | Limit | typ / slow / fast |
|---|---|---|
| lock_typ, lock: frequency error | at most 5 ppm | 1.22 / 1.55 / 0.02 ppm |
| lock_typ_phase, lock_phase: rms phase error at the PFD | at most 10 ps | 2.32 / 4.90 / 2.17 ps |
| lock_static_offset (own row) | at most 100 ps | 25.5 / 13.1 / 15.4 ps |
| ref_spur (stretch) | at most -45 dBc | -46.8 / -46.1 / -47.1 dBc |
| power_active | at most 28 mW at typ | 21.5 mW |
| lock_typ_count, lock_count: divider cycles with a wrong count | 0 | 0 / 0 / 0 |
| lock_typ_correction, lock_correction: cycles whose charge does not oppose the error | 0 | 0 / 0 / 0 |
| lock_step_decay (own row): error after ten cycles over the 200 ps step | below 1 | 0.28 / 5.47 / 3.50, missed at slow and fast |
| osc_low | at most 1520 MHz | 995.2 / 834.0 / 1316.9 MHz |
| osc_low_fast_hot (own row): fast corner at 85 C | at most 1520 MHz | 1310.4 MHz |
| osc_high | at least 1900 MHz | 2541.5 / 2051.6 / 3678.6 MHz |
| osc_overlap | at least 15 MHz | 55.9 / 22.8 / 110.6 MHz |
| vco_swing_min (own row) | at least 0.6 V | 0.721 / 0.762 / 0.584 V, missed at fast at band 15's top |
| vco_gain_spread (own row) | at most 2 | 1.62 / 1.58 / 1.20 |
| vco_band_reach (own row) | at least 0 MHz | 22.4 / 8.0 / -110.7 MHz, missed at fast |
| vco_gate_stress (own row) | at most 1.65 V | 1.498 / 1.492 / 1.462 V |
| ring_latch_ratio (own row) | at most 0.7 | 0.527 / 0.530 / 0.518 |
| ring_low_loop_gain (own row) | at most 0.5 | no crossing at any corner |
| ring_cm_loop_gain (own row) | at most 0.5 | 0.892 / 0.615 / 0.958, missed |
| ring_small_signal_growth (own row) | above 1.1 | 1.134 / 1.130 / 1.184 |
| ring_settle_ns (own row) | at most 20 ns | band 0 at the floor still drifts after 25 ns at every corner, missed |
| ring_history_spread_pct (own row) | at most 0.5% | 1.82 / 3.41%, missed; no row at fast, where band 15 at the top stays below 0.6 V |
| reset_gate_stress (own row) | at most 1.65 V | 1.625 / 1.510 / 1.738 V, missed at fast |
| dtc_range | at least 700 ps | 1002 / 1294 / 764 ps |
| divider_ratios (own row) | 0 | 0 / 0 / 0 |
| divider_reach_cold (own row): ratio 27 at 4.2 GHz at ss, -40 C, 2.375 V | 0 | 20, missed: no output edge, so a cold start there ends in band_fail |
| bias_current_low, bias_current_high (own rows) | 40 to 60 uA | 50.98 to 53.52 / 49.06 to 55.31 / 43.70 to 58.89 uA |
| bias_startup, bias_startup_time (own rows) | 0, at most 1 us | 0, 0.14 / 0.21 / 0.09 us |
| div2_swing (own row) | at least 0.2 V | 0.365 / 0.418 / 0.296 V |
| div2_quadrature, div2_ratio (own rows) | at most 1.5 degrees, 1 MHz | 0.075 degrees, 0.008 MHz at worst |
| lo_swing (own row) | at least 0.4 V | 0.536 / 0.615 / 0.431 V |
| lo_quadrature, lo_quadrature_mismatch (own rows) | at most 2 degrees | 0.078 degrees at worst; 0.65 degrees, worst of five mismatch samples at typ |
| ref_duty (own row) | 30 to 70% | 39.8 / 37.4 / 41.7% |
| ref_delay_push (own row) | at most 750 ps/V | 511 / 670 / 409 ps/V |
| pfd_reset_width (own row) | at least 550 ps | 853 / 1190 / 618 ps |
| pfd_window (own row) | 300 to 800 ps | 530 / 745 / 380 ps, nearer edge |
| sampler_offset (own row) | at most 50 ps | 2.4 / 12.2 / 1.5 ps |
| sampler_trim_step (own row) | 1.18 to 3.3 ps | 1.58 / 2.57 / 1.02 ps, missed at fast |
| static_offset (own row), PFD and pump | at most 100 ps | 24 / 27 / 24 ps, worst of x0.7 and x1.4 |
| cp_mismatch (own row) | at most 6% | 7.1 / 9.6 / 4.0%, missed at typ and slow |
| cp_leakage (own row) | at most 2 nA | 0.016 / 0.022 / 0.015 nA |
| logic_bench, logic_reset | 0 failed checks, 0 unknown bits | 0, 0 (model on stand-in parameters, Icarus) |

The transistor ring of the ten-cycle run runs -0.22%, +1.00% and -0.82% off the settling run's
curve at typ, slow and fast, and the error after ten cycles follows it. The model rows come from the model with parameters
characterised on the schematic at the corner. At fast the characterisation now passes its
tuning run and stops at the pump deck's first operating point, so the model rows have no fast
figure.

| Row | typ | slow |
|---|---|---|
| spur (at most -35 dBc) | -39.8 dBc | -36.6 dBc |
| channels without lock | 0 | 0 |
| bw_low, bw_high (1 to 4 MHz) | 1.03, 2.88 MHz | 1.27, 2.35 MHz |
| peaking (at most 2.5 dB) | 2.08 dB | 1.57 dB |
| ripple_avdd, ripple_vcore (at most 30 ps) | 821, 18.5 ps | 509, 27.0 ps |
| relock (at most 5 us) | 5.09 us | 5.48 us |
| cold start | 31.0 us | 31.1 us |
| CPU a channel | 0.089 s | 0.087 s |

With mismatch at typ, samples 1 to 5 read a spur of -39.0, -35.3, -42.2, -37.1 and -36.5 dBc,
so spur_mismatch is met.

Every row that is missed or has no figure stands in `signoff/pending` with its reason, among them
jitter, standby current, the flow rows, model agreement and the fast corner's ring and model rows.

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
bench runs of the clean-clone run on 95cb544 took 419.2 CPU-minutes, 13.9 of them in the vco bench
at the fast corner and 85 C that row osc_low_fast_hot adds. Benches that the flat ib_ring left alone
(divider, dtc, pfd, ref_buffer) took 1.3 to 1.6 times their CPU of the sign-off run on cf0b069
(290.4 CPU-minutes) in that run, so the two runs' figures are not comparable. In CPU-minutes
against each budget:

| Benches | Three corners | Budget |
|---|---|---|
| loop | 177.5 | 90 |
| vco and ring, with the fast corner at 85 C | 80.2 | 30 |
| model, with five mismatch samples (fast stops early) | 81.8 | 40 |
| other block benches, reset and logic | 79.7 | 40 |

ngspice reports its analysis times as wall-clock, so the loop's minutes recorded before this run
overstated its CPU.

A clean-clone run of `.ci/run` on 3c552db confined to two cores (`taskset -c 0,1`, empty HOME)
took 7309 s of wall time and 218.5 CPU-minutes and ended SIGNOFF FAIL with exit 1. Its 17 jobs
shared the two cores, so the dtc, logic and model benches and the vco bench at fast passed their
time-outs (each a wall-clock limit), and the planted fault's rerun failed with them. The benches
that finished read as on 8 cores. Two cores need fewer jobs at once and the CPU cuts above.

Other targets are
`make plots` (tuning curves), `make rtl-test` (the logic's alignment, reset and preset
tests in Icarus, the preset test in Verilator too) and `make ring-sweep CORNER=typ` (the ring
bench's settle and history checks at every band and both window ends, 1786 s of CPU at typ,
outside CI) and `make power-up` (vbn's settling after a 1 us supply ramp at typ, slow, fast and
slow at -40 C, which sets the least rst_n hold, 19 to 28 s of CPU a corner on 1769cb3, outside CI).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator 5 (the model), Python 3 with NumPy and
pytest (matplotlib for the plots), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. The sign-off runs every bench at the typical, slow and fast corners and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row,
block and planted fault not met or not built yet with its reason.
