Lindrel datasheet
=================

Lindrel is a fractional-N synthesizer for the 779 to 928 MHz bands of IEEE 802.15.4g, on IHP
SG13G2. A three-stage HBT ring oscillator at 1558 to 1856 MHz is divided by 2 in CML to give
quadrature LO outputs. A 64 MHz reference closes a charge-pump loop of 2 MHz bandwidth. The divide
ratio swings between 24 and 29 under a 24-bit first-order accumulator, and a DTC delays each
divider edge by the accumulator's residue times its gain, so the phase detector sees an integer-N
error. The DTC gain is trimmed by sign-sign LMS, and the sampler that gives LMS its sign has its
own offset trimmed first.

Every figure below names the bench and corner of its run, and the commit where the run has one.
Figures come from the schematic netlists with estimated wire loads, or from the real-number model
where the text says so. None comes from an extracted layout, because no block is drawn yet.

Operation
---------

The oscillator covers the band plan with 16 tail-current bands, and vctrl fine-tunes within a band
through NMOS active resistors across each cell's outputs. The band for a channel is the one whose
frequency at the centre of the fine-tune window lies nearest the channel, and the pump current
scale (x0.7 to x1.4) is chosen per band from the measured oscillator gain, so that the loop gain
stays near its nominal value. The logic runs on clk_dtc, the DTC output. At each edge it loads the
divider modulus for the cycle that has just begun and the DTC code for the next edge, both from a
residue that has been stable for a whole cycle. The sampler samples the reference on the DTC edge
through an 8-bit trim delay, and LMS correlates its output, after a two-flop synchroniser, with
the residue delayed by the same two edges.

Ports
-----

==========================  =========  ===========================  =======================================================
Port                        Direction  Level                        Function
==========================  =========  ===========================  =======================================================
avdd, vcore, vss            supply     2.5 V, 1.2 V (each +-5%), 0  analog rail, core rail shared with the baseband logic
ref                         in         vcore CMOS                   64 MHz reference
lo_ip, lo_in, lo_qp, lo_qn  out        CML, 100 fF each             quadrature LO
rst_n                       in         vcore CMOS                   asynchronous reset, with the ring off, the pump off and
                                                                    vctrl discharged
==========================  =========  ===========================  =======================================================

The register bus, standby and lock ports belong to lindrel_ctrl, described under Logic.

Logic
-----

lindrel_ctrl (``rtl/``) is synthesisable SystemVerilog on the 1.2 V rail. The register block and
the sequencer run on clk_ref directly, band search and lock detection on clk_ref behind a clock
gate that the sequencer closes in standby, and the accumulator, DTC code, LMS, offset loop and
band-search counter on clk_dtc behind a second gate. Each domain has its own reset synchroniser,
and signals between the domains are quasi-static registers behind two-flop synchronisers.

===========================  =========  ========  ==========================================================================================================
Port                         Direction  Width     Function
===========================  =========  ========  ==========================================================================================================
clk_ref                      in         1         reference after ref_buffer, 64 MHz
clk_dtc                      in         1         DTC output
rst_n                        in         1         asynchronous reset, active low
standby                      in         1         standby request, asynchronous
early                        in         1         sampler output, 1 when the DTC edge came before the reference
window                       in         1         1 when the last reference and DTC edges lay within 0.5 ns
reg_addr, reg_wdata, reg_we  in         4, 32, 1  register bus, clk_ref domain
reg_rdata                    out        32        register read data, combinational on reg_addr
lock                         out        1         lock indication
p                            out        4         divider modulus, N = 16 + p
dtc_code                     out        8         DTC code for the next divider edge
trim                         out        8         sampler trim delay code
band, scale                  out        4, 2      oscillator band, pump current scale (x0.7, x0.93, x1.17, x1.4)
ring_en                      out        1         vring and ring bias up, low only in reset
osc_en                       out        1         ring tails, CML stages and divider powered, low in reset and standby
div_en                       out        1         divider released, changes on a clk_ref edge
pump_en, pfd_en              out        1, 1      pump enabled (tri-state when low), PFD released from reset. pfd_en rises one cycle after pump_en and falls
                                                  with or before it.
vctrl_pre, vctrl_dis         out        1, 1      precharge vctrl to the window centre, discharge vctrl to vss
===========================  =========  ========  ==========================================================================================================

Registers
~~~~~~~~~

=======  ======================  ========================================================================  =================================================
Address  Register                Fields                                                                    Reset
=======  ======================  ========================================================================  =================================================
0        channel                 frac[23:0], n_int[28:24], a write starts a retune                         N = 27 + 2254438/2^24 (1736.6 MHz)
1        control                 lms_enable[0], offset_enable[1], band_override_enable[2],                 0x0000_1083 (LMS and offset loop on, no override)
                                 band_override[7:4], scale_override_enable[8], scale_override[13:12]
2        status, read only       lock[0], band_fail[1], lms_fail[2], state[7:4], band[11:8], scale[13:12]
3        calibration, read only  gain[11:0], trim[23:16]                                                   gain 2400, trim 128
=======  ======================  ========================================================================  =================================================

Addresses 4 to 15 read 0. A read of the calibration register while LMS moves the gain can return a
value torn between two steps. The DTC code is the top 12 bits of the residue times the gain, over
2^16, rounded, with the gain in 1/16 codes a VCO period.

Sequencer states
~~~~~~~~~~~~~~~~

=====  ===========  ========================================  =====================================================================================
state  Name         Enables high                              Leaves for
=====  ===========  ========================================  =====================================================================================
0      RESET        vctrl_dis                                 RING after the reset is released
1      RING         ring_en, vctrl_dis                        PRECHARGE after 16 cycles
2      PRECHARGE    ring_en, osc_en, div_en, vctrl_pre        SEARCH after 64 cycles
3      SEARCH       ring_en, osc_en, div_en, vctrl_pre        CLOSE, or FAIL when the target lies outside every band
4      CLOSE        ring_en, osc_en, div_en, pump_en, pfd_en  OFFSET on lock or after 1024 cycles
5      OFFSET       as CLOSE                                  LMS when the trim search ends or after 512 cycles
6      LMS          as CLOSE                                  TRACK on convergence, or after 2560 cycles with lms_fail set
7      TRACK        as CLOSE                                  PRECHARGE on a channel write, SLEEP_ENTER on standby
8      FAIL         ring_en, osc_en, div_en, vctrl_pre        PRECHARGE on a channel write
9      SLEEP_ENTER  ring_en, osc_en, div_en, pump_en          SLEEP after 4 cycles
10     SLEEP        ring_en                                   WAKE_RING when standby falls
11     WAKE_RING    ring_en, osc_en                           WAKE_CLOCK after 8 cycles
12     WAKE_CLOCK   ring_en, osc_en, div_en                   TRACK once the clk_dtc gate is open, or PRECHARGE when the channel was written or the
                                                              sequencer was not tracking before standby
=====  ===========  ========================================  =====================================================================================

Cycle counts are clk_ref cycles. OFFSET is skipped when offset_enable is 0, and LMS when
lms_enable is 0 or the fraction is zero. A channel write in any state from PRECHARGE to FAIL goes
to PRECHARGE, which tri-states the pump, holds the PFD, precharges vctrl, loads the new channel
and clears band_fail and lms_fail. A write in standby is kept and taken at wake.

Cold start and retune
~~~~~~~~~~~~~~~~~~~~~

After reset the ring is enabled with vctrl still discharged, and vctrl is precharged only 16
cycles later, so no active-resistor gate sees vctrl while vring is down. Band search starts after
64 cycles of precharge. Each window counts clk_dtc edges over 128 reference cycles with the
divider at the channel's ratio, so the target is 128 counts. Four windows bisect band[3:0] from
band 8, keeping a band whose count does not exceed 128. The band above the kept one is then
counted over two windows and the kept one once more, and the band whose summed count lies nearer
256 is chosen (the lower one on a tie). The search sets band_fail when the target lies more than
half a band step beyond the centre of band 0 or band 15, and takes seven windows, 16 us. With
band_override_enable set, band_override is used without a search, and the pump scale keeps its
last value unless scale_override_enable is set too.

Pump scale
~~~~~~~~~~

The scale is chosen for each channel from the fine-tune gain over N at the lock point that band
search predicts. With ``s4`` the difference of the first two counts (four band steps) and ``e``
the target count minus the chosen band's count (two-window sum halved, positive when the target
lies above the band centre), the estimate is

    G = (4 s4 + 5 e) / 110

in units of the nominal K_vco/N (250 MHz/V at 1736.6 MHz). The term 5 e / 4 bends the estimate by
0.31 of its value per band step, because the fine-tune gain rises with vctrl across a band. The
scale is x0.7 for G above 1.234, x0.93 above 0.953, x1.17 above 0.781 and x1.4 below. Both
constants are parameters of band_search (GAIN_NOMINAL_X4, GAIN_SLOPE_X16), set from the stand-in
tuning curves at typ, over which 208 channels at 200 kHz spacing land at 0.92 to 1.16 of the
nominal loop gain (computed from the curves with ideal counts, not simulated).

====  ====  ============================================================================
Low   High  Loop-gain term
====  ====  ============================================================================
0.92  1.16  scale quantisation and the rule against the stand-in curves, typ
0.78  1.19  pump current from -40 to 85 C, taken as proportional to absolute temperature
0.72  1.38  product, against 0.53 to 2.0 for 1.0 to 3.9 MHz
====  ====  ============================================================================

The drift term is an assumption for a delta-V_be-derived pump current, not a measured figure, and
the rule is not yet checked against the characterised curves at slow and fast.

Lock
~~~~

Lock is asserted after 128 consecutive synchronised samples of window high and dropped on the
first sample low, three cycles after that comparison. Samples count only in CLOSE, OFFSET, LMS and
TRACK.

Calibration
~~~~~~~~~~~

The offset loop searches the trim bit by bit from the top, one 32-edge window a bit, and then
tracks one step at a time. LMS pairs the sampler's sign with the top three residue bits of the
same edge, four edges old, skips residues within 1/8 of one half, and steps by 8 for the first 128
cycles and by 2 after that. A 256-edge window counts as converged when it holds at least 16
updates, the gain moved by at most a quarter of them, the gain is off its rails (1024 and 4095)
and between 1/16 and 15/16 of the samples read late. On the time-out lms_fail is set and the gain
returns to the last converged value. At each retune the gain is scaled by the old ratio N over the
new one, and the reset gain of 2400 belongs to 1736.6 MHz. Within 1/32 of an integer fraction LMS
updates only on the edge after a wrap, and at zero fraction it freezes.

Standby and wake
~~~~~~~~~~~~~~~~

SLEEP_ENTER holds the PFD and closes the clk_dtc gate, and four cycles later SLEEP drops osc_en,
div_en and pump_en, with ring_en high and vctrl floating on the filter. Band, scale, gain, trim
and the accumulator keep their values, and the register block keeps accepting writes. At wake
osc_en rises 8 cycles before div_en, the clk_dtc gate opens two divider edges after div_en, and
pump_en rises once the open gate is seen on clk_ref, with pfd_en one cycle later. Wake skips band
search unless the channel was written.

Blocks
------

Each block is one SPICE file in ``circuits/``, and its current comes from its own bench at typ on
the schematic.

==============  =========================================================================================  ============================  ====================================  ==========
Block           Contents                                                                                   Devices                       Current at typ                        Bench
==============  =========================================================================================  ============================  ====================================  ==========
bias            delta-V_be npn13G2 core with start-up, seven cascoded 50 uA outputs                        23 MOS, 5 HBT                 0.48 mA avdd                          bias
vco             three ring cells (HBT pair, cascoded hv tail with band legs, PMOS symmetric loads, latch,  155 MOS, 10 HBT, 6 kit cells  4.10 mA avdd (band 8, window centre)  vco
                NMOS active resistors on vctrl and on a raised copy, with band legs), replica bias with
                vring regulator, CML buffer
div2            two CML latches, I and Q at half the oscillator frequency                                  4 MOS, 13 HBT                 0.86 mA avdd                          div2
lo_buffer (x2)  AC-coupled CML buffer into 100 fF a side                                                   3 MOS, 2 HBT                  0.44 mA avdd each                     lo_buffer
divider         two CML 2/3 cells, d2s, two TSPC 2/3 cells, p level shifters, CMOS-to-CML modulus          121 MOS, 61 HBT               1.16 mA avdd, 0.23 mA vcore           divider
                converter, output retimed by a kit flip-flop
dtc             RC slope reset by a latch, 8 binary loads of 1 to 128 separate cap_cmim units, threshold   36 MOS                        49 uA vcore (64 MHz)                  dtc
                inverter
ref_buffer      self-biased squarer, copy of the divider's output stage, copy of the DTC at code 128       53 MOS                        76 uA vcore                           ref_buffer
pfd             tri-state PFD of kit flip-flops with a delayed reset and an enable, lock-window detector,  4 kit flip-flops, 14 other    83 uA vcore                           pfd
                sampler with an 8-bit trim delay                                                           kit cells, 24 MOS
cp              level shifters, cascoded pump with 2-bit scale, standby tri-state, precharge, discharge    58 MOS                        72 uA avdd besides its 50 uA          cp
                                                                                                                                         reference
lpf             8.5 kOhm rppd with 75 pF, and 4 pF, cap_cmim                                               passive
==============  =========================================================================================  ============================  ====================================  ==========

Block results
-------------

Every figure here comes from the block's own bench by ``signoff sim`` at the corner named, on the
schematic with estimated wire loads, as the worst of the bench's cases, the dtc and divider
figures from the clean-clone run on 9c0d242. The crossings (low supply 2.375 V avdd and 1.14 V
vcore) were run once, outside the sign-off. The bias core draws 129 uA at typ besides its outputs.
The reference buffer copies the divider's output stage and the DTC at code 128, so that vcore
moves both edges alike, and ref_delay_push holds the push of its squarer, which has no copy.

======================  ====================================  =====  =====  =======  ===============  ===============  ============
Row                     Figure                                typ    slow   fast     slow, -40 C      fast, 85 C, low  Limit
======================  ====================================  =====  =====  =======  ===============  ===============  ============
bias_current_low        least output (uA)                     50.79  55.12  43.49    35.87, missed    67.11            at least 40
bias_current_high       greatest output (uA)                  50.79  55.13  43.50    35.87            67.12, missed    at most 60
bias_startup            ramps that end more than 10% off      0      0      0        0                0                0
bias_startup_time       start-up time (us)                    0.124  0.184  0.078    0.134            0.139            at most 1
div2_swing              least differential peak (V)           0.363  0.416  0.294    0.282            0.430            at least 0.2
div2_quadrature         quadrature error (degrees)            0.024  0.075  0.010    0.099            0.008            at most 1.5
div2_ratio              error against half the input (MHz)    0.003  0.008  0.001    0.011            0.001            at most 1
lo_swing                least differential peak (V)           0.534  0.613  0.428    0.39987, missed  0.651            at least 0.4
lo_quadrature           quadrature error (degrees)            0.028  0.079  0.007    0.099            0.008            at most 2
lo_quadrature_mismatch  worst of five samples (degrees)       0.66   0.82   not run                                    at most 2
ref_duty                sine or square, further from 50% (%)  39.8   37.4   41.7     37.1             41.1             30 to 70
ref_delay_push          squarer push (ps/V)                   515    670    405      875, missed      405              at most 750
no row                  delay from the pin, sine (ps)         2124   2826   1578
no row                  delay from the pin, square (ps)       2067   2690   1598
no row                  push of the whole path (ps/V)         2295   3625   1540
no row                  vcore current (uA)                    76.1   62.6   97.6
dtc_range               span, code 0 to 255 (ps)              1002   1294   764                                        at least 700
divider_ratios          cycles with a wrong count             0      0      0                                          0
======================  ====================================  =====  =====  =======  ===============  ===============  ============

The bias core current is PTAT and follows the rppd corner, so it leaves its window at both
crossings, and the LO swing follows it at slow and -40 C. The ref_buffer figures without a row are
printed for the model. The reference buffer still copies the divider's former TSPC output stage,
not the kit flip-flop that now retimes the divider's output.

PFD, sampler and charge pump
----------------------------

The PFD's two kit flip-flops are reset together through a delay cell, which stretches the overlap
so that the pump's level shifters pass both pulses at zero phase error. The lock window is a third
flip-flop, clocked by the earlier edge through about 0.55 ns of delay (typ). The sampler samples
the reference through a copy of the trim delay at code 55, so that code 128 decides near zero
skew. The pump's unit sources and sinks are switched between the current device and its cascode,
and mirror legs set the scale (x0.7, x0.93, x1.17 and x1.4 of 100 uA). vctrl can be precharged to
0.74 avdd through an rppd divider, and discharged to vss.

==============  =========  ============================================================================================================
Port            Direction  Function
==============  =========  ============================================================================================================
vcore, vss      supply     core rail
ref             in         reference from ref_buffer
div             in         DTC output
trim7 to trim0  in         sampler trim code, 1.6 ps steps at typ, code 128 near zero skew
en              in         pfd_en, low holds the PFD flip-flops in reset with up and dn low
up, dn          out        pump pulses
early           out        sampler, 1 when the DTC edge came before the reference
window          out        1 when the last reference and DTC edges lay within the lock window, settled within 2 ns after the later edge
                           and held until the next comparison
==============  =========  ============================================================================================================

The figures come from ``signoff sim`` of the pfd, pfd_cp and cp benches on the schematic, the cp
figures with the 1 Tohm shunt option in place. The pfd_cp runs, which search the skew of zero net
charge at the window centre, were made before early was taken from Q_N, which they only load.

=================  ========================================================  ================  ================  ========================  ===============
Row                Figure                                                    typ               slow              fast                      Limit
=================  ========================================================  ================  ================  ========================  ===============
pfd_reset_width    shorter of up and dn at zero phase error                  853 ps            1190 ps           618 ps                    at least 550 ps
pfd_enable_hold    up and dn while en is low                                 1.6 uV            1.3 uV            2.0 uV                    at most 0.1 V
pfd_window         lock window edge, DTC late and DTC early                  548, 530 ps       745, 745 ps       380, 389 ps               300 to 800 ps
pfd_window_settle  window settled after the later edge                       1297 ps           1808 ps           928 ps                    at most 2000 ps
sampler_offset     sampler offset at code 128                                -2.4 ps           -12.2 ps          1.5 ps                    at most 50 ps
sampler_trim_step  trim step (span)                                          1.58 ps (404 ps)  2.57 ps (654 ps)  1.02 ps (259 ps), missed  1.18 to 3.3 ps
static_offset      static offset at x0.7 and x1.4, pfd_cp                    -24.2, -21.4 ps   -26.6, -17.7 ps   -4.4, -24.3 ps            at most 100 ps
no row             pump current on the loop's pulses, x0.7 and x1.4, pfd_cp  76.3, 150.5 uA    77.5, 151.9 uA    73.6, 150.5 uA
cp_mismatch        largest up/dn mismatch, x0.7, x0.93, x1.17, x1.4          5.6, 5.6, 6.2,    5.8, 6.4, 7.6,    4.0, 3.4, 3.0, 2.7%       at most 6%
                                                                             7.1%              9.6%
cp_leakage         leakage into the filter in standby                        0.016 nA          0.022 nA          0.015 nA                  at most 2 nA
=================  ========================================================  ================  ================  ========================  ===============

The offsets are negative with the DTC edge ahead. The mismatch and the leakage are the largest
over vctrl from 1.3 V to avdd - 0.25 V. The model takes its pump gain from the pfd_cp slope,
because an isolated 1 ns dn pulse at x0.93 delivers only 22 fC within 10 ns at slow (43 fC at typ)
against 154 fC (116 fC at typ) for an up pulse (cp bench).

Oscillator
----------

Each ring cell is a four-emitter npn13G2 pair over a cascoded sg13_hv tail, with lv PMOS symmetric
loads and a cross-coupled latch. The tail has a base leg of 15 units of 46 uA and legs of 8, 4, 2
and 1 steps of 31 uA switched by band[3:0], so a cell draws 0.69 mA in band 0 and 1.16 mA in band
15, while a replica half-cell sets the load bias for a 0.8 V swing and vring is held at V_be + 0.8
V. Active resistors on a copy of vctrl lifted about 0.45 V tune the low half of the window and
those on vctrl the high half, so only gates reach vctrl. Self-heating is off in every HBT of the
oscillator, because with it band 15 found no operating point.

The vco bench reads every band at five vctrl points from the window floor to the pump ceiling
(avdd - 0.25 V). Only points of at least 0.6 V swing count for the range ends, the overlap and the
reach, because 0.6 V keeps the vco_buffer pair fully switched (4.6 V_T at 85 C) with a margin of
two. The figures come from ``signoff sim signoff/lindrel.toml vco --corner CORNER`` on the
schematic, the typ column from ``make plots`` on 68a9919, the slow and fast columns from 95c580e.

===============  ==============================================================  ================  ================  ==================
Row or figure    Meaning and limit                                               typ               slow              fast
===============  ==============================================================  ================  ================  ==================
osc_low          lowest full-swing point of band 0, at most 1520 MHz             1190.2 MHz        1063.6 MHz        1383.0 MHz
osc_high         highest full-swing point of band 15, at least 1900 MHz          2781.6 MHz        2162.0 MHz        none, missed
osc_overlap      least overlap of neighbours, at least 15 MHz                    58.6 MHz          16.8 MHz          missed
vco_swing_min    least swing, at least 0.6 V                                     0.684 V           0.745 V           0 V, missed
fine-tune gain   where channels lock                                             118 to 252 MHz/V  113 to 185 MHz/V  102 to 25164 MHz/V
vco_gain_spread  gain spread, at most 2                                          2.13, missed      1.64              247.5, missed
vco_band_reach   band reach margin, at least 0                                   22.0 MHz          6.3 MHz           missed
vco_gate_stress  largest lv gate voltage, every band and point, at most 1.65 V   1.51 V            1.49 V            1.57 V
window           floor to ceiling                                                1.36 to 2.25 V    1.35 to 2.13 V    1.38 to 2.38 V
avdd current     band 8 at the window centre                                     3.95 mA           3.85 mA           4.00 mA
settle_max_pct   largest move of a band's top reading over the 2.5 ns before it  0.23%             0.17%             27.7%
cpu_s            bench CPU time                                                  377 s             270 s             864 s
===============  ==============================================================  ================  ================  ==================

At fast bands 0 to 2, 7 and 8 keep full swing, bands 3 to 6 stop or run in small-swing modes up to
6268 MHz, and bands 9 to 15 run at 2.6 to 4.5 GHz with 0.49 to 0.66 V. The bench reads the ring
some tens of nanoseconds after its start, about 9% or more above its settled frequency, because
the start displaces the 65 kHz reference filters of the tails and vring. By hand on the bench's
netlist at typ, band 8 at the window centre read 1877 MHz at 30 ns and 1706 MHz once both filters
were held at their dc values. The loop's channel at 1736.6 MHz lies nearest the centre of band 7,
which reads 1699.4, 1750.2, 1804.3, 1856.5 and 1889.0 MHz at vctrl 1.360, 1.582, 1.805, 2.027 and
2.250 V (typ). The plot comes from the typ vco bench of ``make plots`` on 68a9919.

.. image:: tuning_curves.png

Ring modes
~~~~~~~~~~

The ring must come up in its full-swing mode and stay there whatever state the logic leaves it in.
The ring bench (``benches/ring.py``) breaks the ring for the small-signal rows at bands 0, 3, 8
and 15. ring_latch_ratio is the latch gm over the cell's own conductance at balance with vctrl on
vss. At both window ends, ring_low_loop_gain is the largest differential gain at a crossing below
the ring mode, ring_cm_loop_gain the largest common-mode gain at any crossing, and
ring_small_signal_growth the least growth of the ring closed through a limiter from 50 mV to 80%
of full swing. The ring_history bench (``benches/ring.py --history``) runs the full ring at band 0
at the floor and band 15 at the ceiling, where ring_settle_ns is the settle after the band-search
step to band XOR 1 and back, and ring_history_spread_pct the spread over a start from rest, that
step, a precharge from vss and a wake. Current kicks into one ring node stand in for noise. A
point that leaves full swing or finds no operating point fails its bench's run, so signoff reads
none of that bench's rows at that corner. The figures below are the worst over each row's points,
with the point as band and window end, from ``signoff sim signoff/lindrel.toml ring --corner
CORNER -j 1`` on the schematic on 6fb89a9 (at slow and -40 C with ``--at temp=-40``, 298 s of
CPU), and at fast on bf378fb, when the two benches were one. The split benches read the same
small-signal figures at typ, slow and fast (signoff sim on 3d6a7c7), where signoff now
reads ring_latch_ratio and ring_small_signal_growth as met at every corner, and their history
runs fail on the same points, with spreads of 100.6%, 93.6% and 107.4% at typ, slow and fast.
With the raised copy of vctrl at 40 uA and the replica loop held through standby, the history
bench reads spreads of 1.82% at typ and 3.41% at slow, band 0 at the floor still drifts 25 ns
after the step at every corner, and at fast and at slow at -40 C band 15 at the top stays below
0.6 V in every history (``signoff sim`` on 47e550d).

========================  =============  =========================  ==========================  =========================  ========================
Row or figure             Limit          typ                        slow                        fast                       slow, -40 C
========================  =============  =========================  ==========================  =========================  ========================
ring_latch_ratio          at most 0.7    0.529, band 0              0.531, band 0               0.526, band 0              0.518, band 0
least dI/dV_d                            113 uS, band 0             102 uS, band 0              -104 uS, band 3            76 uS, band 0
ring_low_loop_gain        at most 0.5    9.61 at 41 MHz, 15 floor   6.58 at 46 MHz, 15 floor    16.9 at 32 MHz, 15 floor   17.0 at 26 MHz, 8 floor
ring_cm_loop_gain         at most 0.5    1.79 at 566 MHz, 15 floor  0.505 at 386 MHz, 15 floor  39.6 at 418 MHz, 15 floor  14.7 at 307 MHz, 8 floor
ring mode                                4.52 GHz, 0 floor          3.80 GHz, 0 floor           5.45 GHz, 0 floor          4.17 GHz, 3 floor
ring_small_signal_growth  above 1.1      1.187, 0 ceiling           1.156, 0 ceiling            1.207, 0 ceiling           1.194, 15 ceiling
ring_settle_ns            at most 20 ns  over 25 ns, 0 floor        over 25 ns, 0 floor         over 25 ns, 0 floor        over 25 ns, 0 floor
ring_history_spread_pct   at most 0.5%   100.4%, 15 ceiling         93.3%, 15 ceiling           112%, 0 floor              none, no point with a
                                                                                                                           crossing after every
                                                                                                                           history
========================  =============  =========================  ==========================  =========================  ========================

The table below gives the histories at the two points, each as the frequency and the single-ended
swing of p1 over the last 3 ns of its segment.

===============================  ===================  ===================  ==================  ==================  ==========
Corner and point                 rest                 band-search step     precharge from vss  wake                settle
===============================  ===================  ===================  ==================  ==================  ==========
typ, band 0 floor                1179.2 MHz, 0.79 V   1181.6 MHz, 0.78 V   1315.2 MHz, 0.81 V  1514.0 MHz, 0.74 V  over 25 ns
typ, band 15 ceiling             2779.6 MHz, 0.70 V   2756.9 MHz, 0.69 V   6119.1 MHz, 0.28 V  7589.7 MHz, 0.17 V  19.0 ns
slow, band 0 floor               1055.2 MHz, 0.85 V   1050.8 MHz, 0.84 V   1065.4 MHz, 0.88 V  1164.7 MHz, 0.83 V  over 25 ns
slow, band 15 ceiling            2114.8 MHz, 0.82 V   2156.8 MHz, 0.80 V   3801.6 MHz, 0.52 V  5214.5 MHz, 0.28 V  20.0 ns
fast, band 0 floor               1368.4 MHz, 0.73 V   1386.2 MHz, 0.72 V   1957.7 MHz, 0.66 V  3733.9 MHz, 0.32 V  over 25 ns
fast, band 15 ceiling            4535.8 MHz, 0.53 V   no crossing, 0.45 V  9453.7 MHz, 0.13 V  11242 MHz, 0.08 V   none
slow and -40 C, band 0 floor     1330.2 MHz, 0.77 V   1308.0 MHz, 0.77 V   4417.8 MHz, 0.22 V  stopped, 0.03 V     over 25 ns
slow and -40 C, band 15 ceiling  no crossing, 0.69 V  no crossing, 0.68 V  10032 MHz, 0.06 V   stopped, 0.03 V     none
===============================  ===================  ===================  ==================  ==================  ==========

So the ring holds a small-swing mode at 3.7 to 11 GHz after a precharge or a wake at every corner.
The low differential crossing through the base coupling network lies at 26 to 67 MHz. The cell of
band 3 at fast is bistable at large signal, and at slow and -40 C the least dI/dV_d is 76 uS,
below the 100 uS that the plan asks. ``make ring-sweep CORNER=typ`` runs the histories at every
band and both window ends (2003 s of CPU at typ on 6fb89a9, schematic), giving the rest frequency,
the spread, the least swing below 0.6 V (p after the precharge, w after the wake) and the settle.

====  ======  ======  ===========  =======  =======  ======  ===========  =======
Band  floor   spread  swing        settle   ceiling  spread  swing        settle
      rest                         (ns)     rest                          (ns)
      (MHz)                                 (MHz)
====  ======  ======  ===========  =======  =======  ======  ===========  =======
0     1179.1  25.6%   0.74 V       over 25  1381.7   14.9%   0.69 V       20
1     1223.4  32.3%   0.71 V       over 25  1384.3   23.4%   0.68 V       19
2     1292.7  39.3%   0.66 V       21       1488.1   31.2%   0.63 V       19
3     1353.7  46.8%   0.62 V       20       1515.2   41.8%   0.58 V w     21
4     1425.7  57.9%   0.56 V w     18       1606.6   54.3%   0.50 V w     over 25
5     1501.0  69.5%   0.49 V w     18       1661.1   68.8%   0.44 V w     21
6     1595.7  86.7%   0.39 V w     19       1793.2   82.5%   0.35 V w     over 25
7     1682.1  98.2%   0.33 V w     18       1873.2   92.3%   0.30 V w     over 25
8     1760.9  106.5%  0.28 V w     20       1931.2   102.2%  0.26 V p, w  over 25
9     1858.1  110.3%  0.25 V w     18       2028.1   105.1%  0.23 V p, w  over 25
10    1973.1  112.0%  0.23 V p, w  over 25  2187.3   104.0%  0.21 V p, w  over 25
11    2079.3  110.9%  0.21 V p, w  18       2294.3   104.0%  0.20 V p, w  21
12    2176.6  109.6%  0.20 V p, w  over 25  2363.2   104.3%  0.18 V p, w  over 25
13    2291.5  108.5%  0.19 V p, w  18       2483.9   103.3%  0.17 V p, w  19
14    2422.1  106.8%  0.18 V p, w  over 25  2651.6   100.8%  0.17 V p, w  over 25
15    2543.9  106.1%  0.17 V p, w  18       2779.5   100.6%  0.16 V p, w  19
====  ======  ======  ===========  =======  =======  ======  ===========  =======

Bands 0 to 2 keep 0.6 V after every history. The growth row passes although the closed ring holds
these modes, because the limiter loop follows one zero-phase branch, so only the histories find a
small-swing state.

Power-down and reset
~~~~~~~~~~~~~~~~~~~~

When ring_en is low, vring is pulled to vss, and an sg13_hv NMOS empties the 4 pF on vctrl within
a few nanoseconds, before the tails have emptied vring, so no active-resistor gate stays at vctrl
while the ring outputs fall. Its leakage into the filter has not been measured. vring returns to
1.55 V within about 20 ns of ring_en (typ, a part run of the reset deck). While ring_en is low
the replica loop is held, with its amplifier's output open and its inputs shorted, so vbp stays
on its capacitor, and the hold clears once the replica output has come back within about 45 mV
of V_be. The reset bench
(``benches/reset.sp``) runs the bias block, the oscillator in band 15, the pump at x1.4 and the
filter as transistors through reset (2 reference cycles), RING (8), precharge (6), pump to the
ceiling (24), reset (10) and RING after the release (6). The figures come from ``signoff sim
signoff/lindrel.toml reset --corner CORNER -j 1`` on the schematic on a78a46a, and the clean-clone run on
9c0d242 read the same.

=====================================  =======================================  ============================  ===========================  ============================
Row or figure                          Meaning and limit                        typ                           slow                         fast
=====================================  =======================================  ============================  ===========================  ============================
reset_gate_stress                      largest lv gate voltage, at most 1.65 V  1.610 V                       1.642 V                      1.747 V (missed)
device                                 device and time of the largest           ring_bias xvf, vctrl to its   cell 3 xra, vraised to n3,   ring_bias xvf, vctrl to its
                                                                                drain, at the reset (625 ns)  3.3 ns after the reset (628  drain, at the reset (625 ns)
                                                                                                              ns)
start-up, precharge                    largest lv gate voltage in each phase    1.369 V, 1.345 V              1.405 V, 1.462 V             1.323 V, 1.382 V
window, reset, RING after the release  largest lv gate voltage in each phase    1.610 V, 1.610 V, 1.388 V     1.492 V, 1.642 V, 1.412 V    1.747 V, 1.747 V, 1.430 V
vctrl                                  highest vctrl                            2.431 V                       2.315 V                      2.539 V
vring, swing                           vring before the precharge, ring swing   1.555 V, 0.739 V              1.596 V, 0.935 V             1.498 V, 0.302 V
                                       at p1
end of the reset                       vring and vctrl                          0.3 mV, 26 mV                 17 mV, 34 mV                 0.0 mV, 19 mV
=====================================  =======================================  ============================  ===========================  ============================

At slow the reset reads 1.642 V, 8 mV under the limit, because vraised lags the ring outputs as
vring falls. At fast the pump drives vctrl to 2.54 V, so the window itself reads 1.747 V on the
vctrl follower.

Loop verification
-----------------

One time step of the whole loop on transistors takes about 25 ms at typ (ten-cycle run, wall time
on the shared machine of the clean-clone run on 9c0d242), so the loop bench judges the loop in the
specification's two-run form, both runs starting lindrel_ctrl (through d_cosim and Icarus) in its
preset tracking state. The settling run has a behavioural oscillator, on the tuning curve measured
on transistors at the corner, and a behavioural divider. It lasts six time constants of the
slowest closed-loop pole past a 1 ns reference step and judges the last 64 reference cycles. The
ten-cycle run, all on transistors, starts from the settling run's state with the DTC edge 200 ps
late. The static offset is held to 100 ps, half of the sampler trim's reach of about 200 ps either
side of zero skew.

The figures come from the loop bench in the clean-clone run on bf76bd2 (schematic, 1736.6 MHz, N =
27 + 2254438/2^24), and the loop bench on c535516 and the clean-clone run on 9c0d242 read the same
figures. At fast the bench stops at its band choice, because band 0 gives 1927 MHz/V at the
channel, and at the lowest pump scale the loop gain is 5.4 times the plan's.

=============  ===============================================================================================  =============================  ==============================
Run            Figure (row, limit)                                                                              typ                            slow
=============  ===============================================================================================  =============================  ==============================
tuning runs    band, preset vctrl, fine-tune gain at vctrl (on transistors)                                     6, 1.954 V, 220 MHz/V          12, 1.583 V, 157 MHz/V
tuning runs    pump scale, slowest closed-loop time constant (filter fitted at the corner)                      x1.17, 502 ns                  x1.4, 642 ns
settling run   length of the run                                                                                4.05 us                        4.88 us
settling run   frequency error, last 64 cycles (lock and lock_typ, at most 5 ppm)                               0.80 ppm                       2.71 ppm
settling run   rms phase error at the PFD, last 64 cycles (lock_phase and lock_typ_phase, at most 10 ps)        2.30 ps                        4.64 ps
settling run   static offset at the PFD, negative with the DTC edge ahead (lock_static_offset, at most 100 ps)  18.1 ps (-18.1)                20.3 ps (-20.3)
settling run   reference spur (ref_spur, stretch, at most -45 dBc)                                              -47.2 dBc                      -47.7 dBc
settling run   mean net charge a cycle, and its spread                                                          -0.06 fC, 0.33 fC              -0.10 fC, 0.87 fC
settling run   DTC gain and sampler trim at the end                                                             145.0 codes a period, 117      113.1, 109
settling run   frequency error and offset shift of the 32 cycles before the ten-cycle start                     2.66 ppm, -1.2 ps              5.88 ppm, -0.4 ps
ten-cycle run  divider cycles with a wrong count (lock_count and lock_typ_count, none allowed)                  0 of 10                        0 of 10
ten-cycle run  cycles whose charge does not oppose the error (lock_correction and lock_typ_correction, none)    0 of 10                        0 of 10
ten-cycle run  error at the step and after ten cycles, and their ratio (lock_step_decay, below 1)               198 ps, -681 ps, 3.43, missed  200 ps, -1974 ps, 9.88, missed
ten-cycle run  active power, last four cycles (power_active at typ, at most 28 mW)                              18.7 mW                        20.4 mW
ten-cycle run  DTC period at the probe's last edges against the reference                                       -1.23%                         -2.03%
=============  ===============================================================================================  =============================  ==============================

Every count was right and every charge opposed the error at both corners, but the error passed
through zero within two cycles and kept falling, because the transistor ring, still settling from
the loop's operating point, runs 1.23% (typ) and 2.03% (slow) fast against the settling run's
curve. The plot comes from the typ settling run of the clean-clone run on bf76bd2.

.. image:: lock_transient.png

Characterisation
----------------

The model takes its parameters from ``model/characterise.py``, which simulates every block at one
corner or mismatch sample. Its pump scales 1 and 2 lie on the line between scales 0 and 3, within
0.5% of searched values at the window foot and centre and up to 2.2% low at the top at typ and
5.1% low at slow (model bench, signoff sim on 41ecfda). The block figures below come from the
charac bench on commit 1680f17 (schematic).

=====================================  ===========================  ===========================  ===========================
Figure                                 typ                          slow                         fast
=====================================  ===========================  ===========================  ===========================
oscillator pushing by avdd             -767 MHz/V                   -383 MHz/V                   -2907 MHz/V
divider latency, its vcore pushing     1133 ps, -856 ps/V           1438 ps, -1241 ps/V          928 ps, -567 ps/V
DTC span, code 0 to 255, push at 128   1005 ps, 57 ps/V             1296 ps, 82 ps/V             767 ps, 42 ps/V
ref_buffer delay, its vcore pushing    2055 ps, 64 ps/V             2682 ps, 88 ps/V             1592 ps, 41 ps/V
PFD reset width                        853 ps                       1189 ps                      617 ps
sampler offset at code 128, trim step  -0.8 ps, 1.15 ps             -10.2 ps, 1.91 ps            3.9 ps, 0.76 ps
loop filter R, C1, C2                  8.41 kOhm, 75.2 pF, 4.04 pF  9.34 kOhm, 82.7 pF, 4.44 pF  7.50 kOhm, 67.7 pF, 3.64 pF
=====================================  ===========================  ===========================  ===========================

At typ the tuning run reads the bands from 1205 to 2853 MHz and band 8 at 1902 MHz at the window
centre, with every point at full swing (least 0.68 V) and the top levels still moving by up to
0.34% (model bench on add1035, 385 s of CPU for the characterisation). The slow divider figures
are not trusted yet, because its nominal edge had not settled after the power-up ramp (1438 ps
against 1355 ps at +25 mV and 1417 ps at -25 mV). The pump runs on a0f75b6 read a zero-charge skew
at the window foot, centre and top of -33.8, -21.6 and +19.8 ps at typ and -42.1, -25.8 and +58.4
ps at slow for scale 0, and -32.2, -21.4 and +74.4 ps at typ and -29.5 and -16.7 ps and beyond +80
ps at slow for scale 3, where the script stops. The fast corner has not been run with that sweep.

Model
-----

The real-number model in ``model/`` places one SystemVerilog module for each analog block around
lindrel_ctrl and runs in Verilator with no time step, the filter and the oscillator phase
advancing by their exact solutions between clock edges. ``model/model_harness.py`` checks a
corner's parameters and writes the file that the model loads with ``+params=FILE``. The stand-in
parameters serve the model's tests and the logic bench, never a row.

================  ==========  ===================================================================================================
Module            Block       Behaviour
================  ==========  ===================================================================================================
model_ref_buffer  ref_buffer  delay with vcore pushing, drives clk_ref
model_oscillator  vco         tuning curve of the selected band, pushing, runs while ring_en and osc_en are high
model_divider     divider     counts 16 + p cycles, reads p twelve cycles in, latency with pushing, held while div_en is low
model_dtc         dtc         delay of each of the 256 codes with vcore pushing, code read at the divider edge
model_pfd         pfd         tri-state PFD with the reset width, sampler with offset and trim step, window (0.5 ns, decided 1 ns
                              after the later edge)
model_pump        cp          up and dn currents against vctrl for each scale, falling as 1 - x^2 beyond the table, leakage,
                              precharge divider (3.6 kOhm to precharge_v), discharge switch (3 kOhm)
model_filter      lpf         R, C1 and C2, exact solution for each interval
lindrel_model     top         64 MHz reference source, the blocks and lindrel_ctrl
================  ==========  ===================================================================================================

Driving the model
~~~~~~~~~~~~~~~~~

A testbench instantiates ``lindrel_model``, which generates the reference itself.

======================================  =========  ==========================================================
Port                                    Direction  Function
======================================  =========  ==========================================================
rst_n, standby                          in         as on lindrel_ctrl
reg_addr, reg_wdata, reg_we, reg_rdata  in, out    register bus of lindrel_ctrl, clk_ref domain
lock                                    out        lock of lindrel_ctrl
clk_ref                                 out        reference after the reference buffer, for the register bus
======================================  =========  ==========================================================

Build with ``--binary --timing --timescale 1fs/1fs`` and the sources that
``model_harness.sources()`` lists, and run with ``+verilator+rand+reset+1``. The testbench drives
rst_n from 1 to 0 in its own process, because the clk_dtc domain sees no clock edge in reset.
``model_harness.step_response`` gives the error of each comparison after a reference step, for row
model_agreement, which is not run yet.

Model bench
~~~~~~~~~~~

Bench ``model`` builds the model, runs the characterisation and writes every channel at 200 kHz
spacing in 779 to 787, 863 to 870 and 902 to 928 MHz (208 channels) in turn. The spur is the
largest tone at or above 200 kHz of each channel's phase record, and bandwidth and peaking come
from the linear loop at each lock point. At 783.0, 868.3 and 915.0 MHz the bench applies a 10 mV,
100 kHz sine to one rail with gain and trim held, takes relock after 1 ms of standby to 5 ppm, and
times the cold start from rst_n to tracking with lock.

Results
~~~~~~~

The figures come from the model bench in the clean-clone run of ``.ci/run`` on 9c0d242, each
corner on its own characterisation of the schematic. At fast the characterisation stops, because
no band of its tuning run keeps full swing at two vctrl points.

=====================  ===============================================  ======================  ======================  =======================
Row                    Figure and limit                                 typ                     slow                    fast
=====================  ===============================================  ======================  ======================  =======================
spur                   worst fractional spur, at most -35 dBc           -39.3 dBc at 865.0 MHz  -37.1 dBc at 865.0 MHz  no figure
bw_low                 least closed-loop bandwidth, at least 1.0 MHz    1.69 MHz                1.33 MHz                no figure
bw_high                greatest closed-loop bandwidth, at most 4.0 MHz  2.61 MHz                3.93 MHz                no figure
peaking                greatest peaking, at most 2.5 dB                 1.52 dB                 1.59 dB                 no figure
ripple_avdd            ripple on avdd, at most 30 ps                    493 ps                  72 ps                   no figure
ripple_vcore           ripple on vcore, at most 30 ps                   18.0 ps                 27.0 ps                 no figure
relock                 relock after 1 ms of standby, at most 5 us       4.84 us                 7.45 us                 no figure
cold_start             cold start, stretch, at most 40 us               30.7 us                 32.2 us                 no figure
model_channels_locked  channels without lock, at most 0                 0                       0                       no figure
model_cpu              CPU for one channel, at most 2 s                 0.045 s                 0.051 s                 no figure
no row                 CPU of the characterisation                      423 s                   441 s                   stops in the tuning run
=====================  ===============================================  ======================  ======================  =======================

With mismatch at typ (row spur_mismatch, at most -35 dBc) samples 1 to 4 read -28.9 dBc at 926.8
MHz, -29.8 dBc at 865.0 MHz, -36.7 dBc at 865.0 MHz and -39.3 dBc at 917.4 MHz, and sample 5 stops
at its tuning deck's operating point. In samples 1 and 2 band search picks the largest pump scale
on most channels, and LMS settles at a wrong gain 2.0 to 2.8 MHz from an integer ratio.

Verification
------------

The sign-off runs every bench but the logic bench at typ, slow and fast, and holds each figure to
its row.

===============  ====================================================================================================================
Bench            Rows
===============  ====================================================================================================================
bias             bias_current_low, bias_current_high, bias_startup, bias_startup_time
vco              osc_low, osc_high, osc_overlap, vco_swing_min, vco_gain_spread, vco_band_reach, vco_gate_stress
ring             ring_latch_ratio, ring_low_loop_gain, ring_cm_loop_gain, ring_small_signal_growth
ring_history     ring_settle_ns, ring_history_spread_pct
reset            reset_gate_stress
div2, lo_buffer  div2_swing, div2_quadrature, div2_ratio, lo_swing, lo_quadrature, lo_quadrature_mismatch (five samples at typ)
divider, dtc     divider_ratios, dtc_range
ref_buffer       ref_duty, ref_delay_push
pfd, pfd_cp      pfd_reset_width, pfd_enable_hold, pfd_window, pfd_window_settle, sampler_offset, sampler_trim_step, static_offset
cp               cp_mismatch, cp_leakage
loop             lock_typ, lock_typ_phase, lock_typ_count, lock_typ_correction (typ alone), lock, lock_phase, lock_count,
                 lock_correction, lock_static_offset, lock_step_decay, ref_spur, power_active, model_agreement (not run yet)
model            spur, spur_mismatch (five samples at typ), bw_low, bw_high, peaking, ripple_avdd, ripple_vcore, relock, cold_start,
                 model_cpu, model_channels_locked
charac           none, it prints the model's parameters at the corner
logic            logic_bench, logic_reset, at no analog corner, and the planted fault trim_without_reset, which must fail logic_reset
not built        jitter (noise bench), standby_current (standby bench), logic_setup_slow, logic_setup_fast, logic_hold_slow,
                 logic_hold_fast and logic_routing (OpenROAD flow)
===============  ====================================================================================================================

The alignment test (Icarus) passes 35 of 35 checks, the band search test 11 of 11, the reset test
finds no unknown output bit, and the preset test passes 6 of 6 in Icarus and Verilator. The logic
bench closes the logic's loops around the model with the stand-in parameters at typ and read
failures = 0 (``signoff sim`` of bench logic on a0c7192). Its cold starts at 779.4, 866.0, 928.0
and 864.2 MHz lock after 19.9 to 20.6 us, and every channel at 200 kHz spacing locks on a retune
from the one before (worst 1.50 ppm, longest retune 34.0 us).

Sign-off cost
~~~~~~~~~~~~~

Every bench prints its CPU seconds as cpu_s. The plan allows the sign-off run 200 CPU-minutes, so
that CI fits 120 minutes on two cores. The figures are CPU seconds a run in the clean-clone run on
9c0d242 (8 cores, 2155 s of wall time, 240.0 CPU-minutes in all, 230.6 in bench runs).

=====================  ==========  ==========  =============================  ========================
Bench                  typ         slow        fast                           Budget, three corners
=====================  ==========  ==========  =============================  ========================
loop                   2278        2307        170, stops at its band choice  90 minutes
vco                    417         324         921                            30 minutes with ring
ring                   252         223         343
model                  451         472         stops in its characterisation  40 minutes
reset                  286         275         584                            40 minutes with the rest
pfd, pfd_cp            197, 114    156, 117    150, 98
divider, dtc           169, 93     165, 107    222, 92
ref_buffer, cp         118, 62     118, 66     119, 61
bias, div2, lo_buffer  21, 25, 28  21, 32, 33  19, 29, 31
logic (no corners)     47
=====================  ==========  ==========  =============================  ========================

The model bench's typ samples 1 to 4 took 489, 450, 474 and 468 s, and the five lo_buffer samples
26 to 29 s each. The loop bench takes 79.3 CPU-minutes, the vco and ring benches 41.3, the model
bench 46.7 and the other benches 63.3, so the run is over its 200 minutes, and no whole run on two
cores has been made.

Known limits of this revision
-----------------------------

Each missed row stands in the pending list with its best figure. The ring misses its loop-gain,
settle and history rows, and its small-swing modes leave the fast corner without a band plan, so
the loop and the model give no fast figure. Jitter, standby current, model agreement and the
logic's flow rows have no figure yet, and the sign-off run takes 240.0 CPU-minutes against 200.
