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

Every figure comes from schematic netlists with estimated wire loads; no block is drawn yet. The
loop figures come from the loop bench at typ in the clean-clone runs of `.ci/run` on commits
c750e14 and 90c30a2 (same figures in both), in the specification's two-run form (the datasheet
describes both runs).

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| lock_typ, frequency error | at most 5 ppm | 4.19 ppm | typ | loop bench, settling run |
| lock_typ_phase, rms phase error at the PFD | at most 10 ps | 3.09 ps | typ | loop bench, settling run |
| power_active, both rails, locked at 1736.6 MHz | at most 28 mW | 18.4 mW | typ | loop bench, transistor run |
| ref_spur (stretch) | at most -45 dBc | -52.8 dBc | typ | loop bench, settling run (vctrl ripple through the measured gain) |
| osc_low | at most 1520 MHz | 1189 / 1073 / 1333 MHz | typ / slow / fast | vco bench |
| osc_high | at least 1900 MHz | 2572 / 1990 / 3587 MHz | typ / slow / fast | vco bench |
| osc_overlap | at least 15 MHz | 59.5 / 32.2 / 72.9 MHz | typ / slow / fast | vco bench, full-swing points only |
| dtc_range | at least 700 ps | 1002 / 1294 / 764 ps | typ / slow / fast | dtc bench by `signoff sim` at each corner while designing |
| divider_ratios (own row) | 0 | 0 at every corner | all | divider bench |
| logic_bench, failed checks | 0 | 0 of 51 | model at typ, stand-in parameters | logic bench |
| logic_reset, unknown output bits | 0 | 0 | Icarus | logic bench |
| bias_current_low, bias_current_high (own rows) | 40 to 60 uA | 50.8 / 55.1 / 43.5 uA | typ / slow / fast | bias bench |
| bias_startup, bias_startup_time (own rows) | 0, at most 1 us | 0, 0.12 / 0.18 / 0.08 us | typ / slow / fast | bias bench |
| div2_swing (own row) | at least 0.2 V | 0.363 / 0.416 / 0.294 V | typ / slow / fast | div2 bench |
| div2_quadrature, div2_ratio (own rows) | at most 1.5 degrees, 1 MHz | 0.08 degrees, 0.008 MHz at worst | all | div2 bench |
| lo_swing (own row) | at least 0.4 V | 0.534 / 0.613 / 0.428 V | typ / slow / fast | lo_buffer bench |
| lo_quadrature, lo_quadrature_mismatch (own rows) | at most 2 degrees | 0.08 degrees at worst, 0.66 with five mismatch samples | all, typ | lo_buffer bench |
| ref_duty (own row) | 30 to 70% | 39.8 / 37.4 / 41.7% | typ / slow / fast | ref_buffer bench |
| ref_delay_push (own row) | at most 750 ps/V | 515 / 670 / 405 ps/V | typ / slow / fast | ref_buffer bench |

The bias, div2, lo_buffer and ref_buffer figures come from `signoff sim` of each block bench at
each corner, on the benches and circuits of this revision.
| static_offset (own row), PFD and pump | at most 100 ps | 24 / 27 / 24 ps | typ / slow / fast | pfd_cp bench, worst of x0.7 and x1.4 |
| pfd_window (own row) | 300 to 800 ps | 530 / 745 / 380 ps | typ / slow / fast | pfd bench, nearer edge |
| sampler_trim_step (own row) | 1.18 to 3.3 ps | 1.58 / 2.57 / 1.02 ps, missed at fast | typ / slow / fast | pfd bench |
| cp_mismatch (own row) | at most 6% | 7.1 / 9.6 / 4.0%, missed at typ and slow | typ / slow / fast | cp bench, top of the window |
| cp_leakage (own row) | at most 2 nA | 0.016 / 0.022 / 0.015 nA | typ / slow / fast | cp bench |
| vco_swing_min (own row) | at least 0.6 V | 0.708 / 0.720 / 0.579 V, missed at fast | typ / slow / fast | vco bench |
| vco_gain_spread (own row) | at most 2 | 1.91 / 2.47 / 2.26, missed at slow and fast | typ / slow / fast | vco bench |
| vco_band_reach (own row) | at least 0 MHz | 6.1 / 11.7 / -80 MHz, missed at fast | typ / slow / fast | vco bench |
| vco_gate_stress (own row) | at most 1.65 V | 1.52 / 1.55 / 1.51 V | typ / slow / fast | vco bench |
| reset_gate_stress (own row) | at most 1.65 V | no figure, the reset deck stops at the release of vctrl_dis | typ | reset bench |

Every other row of the specification is open and stands in `signoff/pending` with its reason,
among them the model rows, jitter, standby current, the logic's flow rows, and lock at slow and fast.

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

The tests, then the whole sign-off, then the pending list:

    make test

`make test` is what CI runs (`.ci/run` installs the packages first). Other targets are
`make plots` (tuning curves) and `make rtl-test` (the logic's alignment, reset and preset
tests in Icarus, the preset test in Verilator too).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator 5 (the model), Python 3 with NumPy and
pytest (matplotlib for the plots), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. The sign-off runs every bench at the typical, slow and fast corners and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row,
block and planted fault not met or not built yet with its reason.
