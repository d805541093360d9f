Lindrel datasheet
=================

Lindrel is a fractional-N synthesizer for the 779 to 928 MHz bands of IEEE 802.15.4g, on IHP
SG13G2. A three-stage HBT ring oscillator at 1558 to 1856 MHz is divided by 2 in CML to give
quadrature LO outputs. A 64 MHz reference closes a charge-pump loop of 2 MHz bandwidth. The
divide ratio swings between 24 and 29 under a 24-bit first-order accumulator, and a DTC delays
each divider edge by the accumulator's residue times its gain, so the phase detector sees an
integer-N error. The DTC gain is trimmed by sign-sign LMS, and the sampler that gives LMS its sign
has its own offset trimmed first.

Every figure below comes from the schematic netlists with estimated wire loads. None comes from
an extracted layout, because no block is drawn yet.

Operation
---------

The oscillator covers the band plan with 16 tail-current bands, and vctrl fine-tunes within a
band through an NMOS active resistor across each cell's outputs. The band for a channel is the
one whose frequency at the centre of the fine-tune window lies nearest the channel. The pump
current scale (x0.7 to x1.4) is chosen per band from the measured oscillator gain, so that the
loop gain stays near its nominal value.

The logic runs on clk_dtc, the DTC output. At each clk_dtc edge it loads the divider modulus for
the cycle that has just begun and the DTC code for the next edge, both computed from a residue
that has been stable for a whole cycle. The sampler (a kit flip-flop clocked by the DTC output
through an 8-bit trim delay) samples the reference. Its output passes a two-flop synchroniser,
and LMS correlates it with the residue delayed by the same two edges.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - avdd, vcore, vss
     - supply
     - 2.5 V, 1.2 V (each +-5%), 0
     - analog rail, core rail shared with the baseband logic
   * - ref
     - in
     - vcore CMOS
     - 64 MHz reference
   * - lo_ip, lo_in, lo_qp, lo_qn
     - out
     - CML, 100 fF each
     - quadrature LO
   * - rst_n
     - in
     - vcore CMOS
     - asynchronous reset: ring off, pump off, vctrl discharged

The register bus, standby and lock ports of lindrel_ctrl are described under Logic.

Blocks
------

Each block is one SPICE file in ``circuits/``. Currents come from each block's own bench at typ
on the schematic (bench named in the last column), with the bias currents fed from the bench.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Devices
     - Current at typ
     - Bench
   * - bias
     - delta-V_be npn13G2 core with start-up, seven cascoded 50 uA outputs
     - 23 MOS, 5 HBT
     - 0.48 mA avdd
     - bias
   * - vco
     - three ring cells (HBT pair, cascoded hv tail with band legs, PMOS symmetric loads,
       latch, NMOS active resistor on vctrl), replica bias with vring regulator, CML buffer
     - 89 MOS, 10 HBT
     - 3.73 mA avdd (band 8, window centre)
     - vco
   * - div2
     - two CML latches, I and Q at half the oscillator frequency
     - 4 MOS, 13 HBT
     - 0.86 mA avdd
     - div2
   * - lo_buffer (x2)
     - AC-coupled CML buffer into 100 fF a side
     - 3 MOS, 2 HBT
     - 0.44 mA avdd each
     - lo_buffer
   * - divider
     - two CML 2/3 cells, d2s, two TSPC 2/3 cells, p level shifters, CMOS-to-CML modulus
       converter, output retimed by a kit flip-flop
     - 121 MOS, 61 HBT
     - 1.16 mA avdd, 0.23 mA vcore
     - divider
   * - dtc
     - RC slope reset by a latch, 8 binary cap_cmim loads, threshold inverter
     - 36 MOS
     - 49 uA vcore (64 MHz)
     - dtc
   * - ref_buffer
     - self-biased squarer, copy of the divider's output stage, copy of the DTC at code 128
     - 53 MOS
     - 66 uA vcore
     - ref_buffer
   * - pfd
     - tri-state PFD of kit flip-flops with a delayed reset, sampler with an 8-bit trim delay
     - 3 kit flip-flops, 7 other kit cells, 24 MOS
     - 70 uA vcore
     - pfd
   * - cp
     - level shifters, cascoded pump with 2-bit scale, standby tri-state, precharge, discharge
     - 51 MOS
     - 69 uA avdd besides its 50 uA reference
     - cp
   * - lpf
     - 8.5 kOhm rppd with 75 pF, and 4 pF, cap_cmim
     - passive
     -
     -

Loop verification
-----------------

One step of the whole loop on transistors costs about 33 ms of CPU, so settling it would take
hours a corner against the 30 minutes that the specification allows. The loop bench therefore
judges the loop in the specification's two-run form at each corner. Both runs start the product
logic (lindrel_ctrl through d_cosim and Icarus) from ``ctrl_preset.svh`` in its tracking state
with lock asserted, and every figure below names its run. The decks are plain ngspice files in
``benches/`` (``loop_op.sp``, ``loop_tune.sp``, ``loop_dtc.sp``, ``loop_settling.sp`` and
``loop_transistors.sp``) whose ``.param`` lines the bench fills. A deck can be run by hand with
the corner's header and cells included after its title line, and with ``circuits/lindrel.spice``
for the ten-cycle deck.

Settling run
   The oscillator and the divider are behavioural. The oscillator follows the tuning curve that
   the bench measures on transistors at the corner (the chosen band at seven vctrl points over
   0.3 V either side of the window centre), and the divider counts its edges with the modulus
   from the logic, read late in each cycle, with a 2 ns latency. Bias, DTC, reference buffer,
   PFD with its sampler, pump and filter are transistors. A probe with the PFD held in reset
   finds the run's own first DTC edge and the loaded delay of the reference buffer, and the
   reference is placed 1 ns ahead of that edge. The logic releases the PFD 3 ns before this
   step. The run lasts six time constants of the slowest closed-loop pole past the step, as the
   measured oscillator gain, the pump scale and the filter values give it, and the last 64
   reference cycles are judged.

Ten-cycle run
   Every block is transistors. The run starts from the settling run's state at its last DTC
   edge: the accumulator residue, DTC gain and sampler trim of the logic, and the voltages of
   vctrl and of the filter's zero node. A probe of six reference cycles with the PFD held finds
   the transistor divider's own edges after start-up, and the reference is placed so that the
   fifth DTC edge comes 200 ps late against the settled offset. Over the next ten reference
   cycles the bench counts the oscillator edges of every divider cycle against the ratio set
   for it, pairs the edges as the PFD does, and takes each cycle's net pump charge from the
   change of charge on the filter's two capacitors between points 1 ns ahead of each pair.
   Against the mean charge per cycle of the settling run's judged window, this charge must
   have the sign of the error, and the error must be smaller after ten cycles than at the step.
   Active power is taken from the last four cycles.

The sampler trim spans about 200 ps either side of zero skew, so the static offset at the PFD
is held to 100 ps (own row lock_static_offset), leaving the other half for the sampler's own
setup offset.

The three corners were run by ``signoff sim`` on commit ae7bc40 (slow on 5cd78e2) with the
oscillator revision merged (schematic netlists, 1736.6 MHz, N = 27 + 2254438/2^24). In that
code d_cosim added only 1 ps, and the Icarus shim reported a time reversal at 438 to 780
rejected steps of each settling run, so every run ended in an error and no ten-cycle run
followed. The figures below were computed from each settling run's record by the bench's own
measurement functions after it stopped.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Run
   * - band, preset vctrl, fine-tune gain at vctrl
     - 6, 1.946 V, 219 MHz/V
     - 10, 1.595 V, 202 MHz/V
     - 0, 1.903 V, 1766 MHz/V
     - tuning runs on transistors
   * - pump scale, slowest closed-loop time constant
     - x1.17, 474 ns
     - x1.17, 452 ns
     - x0.7, 612 ns
     - tuning runs, linear model
   * - step at the first comparison
     - 0.997 ns
     - 0.996 ns
     - 0.998 ns
     - settling run
   * - frequency error, last 64 cycles (rows lock and lock_typ, at most 5 ppm)
     - 7.90 ppm, missed
     - 17.5 ppm, missed
     - 0.96 ppm
     - settling run
   * - rms phase error at the PFD, last 64 cycles (rows lock_phase and lock_typ_phase, at most 10 ps)
     - 3.81 ps
     - 6.56 ps
     - 2.25 ps
     - settling run
   * - static offset at the PFD (row lock_static_offset, at most 100 ps), DTC edge ahead when negative
     - 22.3 ps (-22.3)
     - 34.8 ps (-34.8)
     - 6.1 ps (+6.1)
     - settling run
   * - reference spur (stretch, at most -45 dBc)
     - -47.4 dBc
     - -46.2 dBc
     - -32.9 dBc
     - settling run
   * - mean net charge a cycle, and its spread
     - -0.61 fC, 0.53 fC
     - -1.58 fC, 0.96 fC
     - -0.02 fC, 0.19 fC
     - settling run
   * - DTC gain and sampler trim at the end
     - 145.4 codes a period, 127
     - 112.8, 127
     - 191.8, 105
     - settling run
   * - steps (rejected), minutes of CPU, ms a step, length
     - 63,278 (22,991), 30.3, 28.8, 2.97 us
     - 56,693 (21,345), 26.7, 28.3, 2.74 us
     - 87,224 (30,335), 39.7, 27.3, 3.70 us
     - settling run

The ten-cycle run was not run on the revised oscillator at any corner, so count, correction, step decay and
active power have no figure from this revision. The plot below comes from the typ record. After
its undershoot to -200 ps the offset creeps back towards -22 ps for well over the 474 ns time
constant, and this creep is what the frequency error of the last 64 cycles reads.

.. image:: lock_transient.png

Tuning curves
-------------

.. image:: tuning_curves.png

The curves come from the vco bench at typ (schematic), three points a band: the low end,
centre and top of the fine-tune window. In bands 0 to 5 the top point is a small-swing mode of
the ring, not its 0.8 V oscillation, and the bench flags it (curve_ok = 0, swing_min_v 0.21 V).
The fixed active resistor cancels the latch at a lower vctrl in the low bands than in the high
ones. The loop at typ runs in band 8, whose curve is continuous.

Logic
-----

lindrel_ctrl (``rtl/``) is synthesisable SystemVerilog on the 1.2 V rail. The register block and
the sequencer run on clk_ref directly. Band search and lock detection run on clk_ref behind a
clock gate that the sequencer closes in standby. The accumulator, the DTC code register, LMS, the
offset loop and the band-search edge counter run on clk_dtc behind a second gate. Each gate is a
latch and an AND in the module clock_gate, which synthesis can map to the kit's clock-gate cell.
Signals between the domains are quasi-static registers behind two-flop synchronisers, and each
domain has its own reset synchroniser, asserted asynchronously by rst_n.

The sampler's ``early`` is 1 when the DTC edge came before the reference. A larger trim delays
the sampler's clock and gives fewer early samples.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - reference after ref_buffer, 64 MHz
   * - clk_dtc
     - in
     - 1
     - DTC output
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - standby
     - in
     - 1
     - standby request, asynchronous
   * - early
     - in
     - 1
     - sampler output
   * - window
     - in
     - 1
     - 1 when the last reference and DTC edges lay within 0.5 ns
   * - reg_addr, reg_wdata, reg_we
     - in
     - 4, 32, 1
     - register bus, clk_ref domain
   * - reg_rdata
     - out
     - 32
     - register read data, combinational on reg_addr
   * - lock
     - out
     - 1
     - lock indication
   * - p
     - out
     - 4
     - divider modulus, N = 16 + p
   * - dtc_code
     - out
     - 8
     - DTC code for the next divider edge
   * - trim
     - out
     - 8
     - sampler trim delay code
   * - band, scale
     - out
     - 4, 2
     - oscillator band, pump current scale (x0.7, x0.93, x1.17, x1.4)
   * - ring_en
     - out
     - 1
     - vring and ring bias up, low only in reset
   * - osc_en
     - out
     - 1
     - ring tails, CML stages and divider powered, low in reset and standby
   * - div_en
     - out
     - 1
     - divider released, changes on a clk_ref edge
   * - pump_en, pfd_en
     - out
     - 1, 1
     - pump enabled (low: tri-state), PFD released from reset; pfd_en rises one cycle after
       pump_en and falls with or before it
   * - vctrl_pre, vctrl_dis
     - out
     - 1, 1
     - precharge vctrl to the window centre, discharge vctrl to vss

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - channel
     - frac[23:0], n_int[28:24]; a write starts a retune
     - N = 27 + 2254438/2^24 (1736.6 MHz)
   * - 1
     - control
     - lms_enable[0], offset_enable[1], band_override_enable[2], band_override[7:4],
       scale_override_enable[8], scale_override[13:12]
     - 0x0000_1083 (LMS and offset loop on, no override)
   * - 2
     - status, read only
     - lock[0], band_fail[1], lms_fail[2], state[7:4], band[11:8], scale[13:12]
     -
   * - 3
     - calibration, read only
     - gain[11:0], trim[23:16]
     - gain 2400, trim 128

Addresses 4 to 15 read 0. The calibration register passes a two-flop synchroniser from clk_dtc,
so a read while LMS moves the gain can return a value torn between two steps. The DTC code is
the top 12 bits of the residue times the gain, over 2^16, rounded, with the gain in 1/16 codes
a VCO period.

Sequencer states
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - state
     - Name
     - Enables high
     - Leaves for
   * - 0
     - RESET
     - vctrl_dis
     - RING after the reset is released
   * - 1
     - RING
     - ring_en, vctrl_dis
     - PRECHARGE after 16 cycles
   * - 2
     - PRECHARGE
     - ring_en, osc_en, div_en, vctrl_pre
     - SEARCH after 64 cycles
   * - 3
     - SEARCH
     - ring_en, osc_en, div_en, vctrl_pre
     - CLOSE, or FAIL when the target lies outside every band
   * - 4
     - CLOSE
     - ring_en, osc_en, div_en, pump_en, pfd_en
     - OFFSET on lock or after 1024 cycles
   * - 5
     - OFFSET
     - as CLOSE
     - LMS when the trim search ends or after 512 cycles
   * - 6
     - LMS
     - as CLOSE
     - TRACK on convergence, or after 2560 cycles with lms_fail set
   * - 7
     - TRACK
     - as CLOSE
     - PRECHARGE on a channel write, SLEEP_ENTER on standby
   * - 8
     - FAIL
     - ring_en, osc_en, div_en, vctrl_pre
     - PRECHARGE on a channel write
   * - 9
     - SLEEP_ENTER
     - ring_en, osc_en, div_en, pump_en
     - SLEEP after 4 cycles
   * - 10
     - SLEEP
     - ring_en
     - WAKE_RING when standby falls
   * - 11
     - WAKE_RING
     - ring_en, osc_en
     - WAKE_CLOCK after 8 cycles
   * - 12
     - WAKE_CLOCK
     - ring_en, osc_en, div_en
     - TRACK once the clk_dtc gate is open, or PRECHARGE when the channel was written or the
       sequencer was not tracking before standby

Cycle counts are clk_ref cycles. OFFSET is skipped when offset_enable is 0, and LMS is skipped
when lms_enable is 0 or the fraction is zero. A channel write in any state from PRECHARGE to
FAIL goes to PRECHARGE, which tri-states the pump, holds the PFD, precharges vctrl, loads the new
channel into the accumulator and clears band_fail and lms_fail. Standby in the same states goes
to SLEEP_ENTER first, so a write in standby is kept and taken at wake.

Cold start and retune
~~~~~~~~~~~~~~~~~~~~~

After reset the ring is enabled with vctrl still discharged, and vctrl is released and
precharged only 16 cycles later, so no active-resistor gate sees vctrl while vring is down.
Band search starts after 64 cycles of precharge. Each count window is 128 reference cycles
long, opened and closed by the clk_ref side and counted by a counter on clk_dtc, with 8 cycles
for the ring to settle before it and 8 for the count to settle after it. The divider runs at
the channel's ratio, so the target is 128 counts. Four windows bisect band[3:0] from band 8,
keeping a band whose count does not exceed 128. The band above the kept one is then counted
over two windows and the kept one once more, and the band whose summed count lies nearer 256 is
chosen (the lower one on a tie). If no band was kept, band 0 is counted twice instead. The
search sets band_fail when the target lies more than half a band step beyond the centre of band
0 or band 15, with the band step taken as a quarter of the difference between the first two
counts (bands 8 and 4, or 8 and 12). The search takes seven windows, 16 us.

With band_override_enable set, the search is skipped and band_override is used, and the pump
scale keeps its last value unless scale_override_enable is set too.

Pump scale
~~~~~~~~~~

The scale is chosen for each channel from the fine-tune gain over N at the lock point that band
search predicts. With ``s4`` the difference of the first two counts (four band steps) and ``e``
the target count minus the chosen band's count (two-window sum halved, positive when the target
lies above the band centre), the estimate is

    G = (4 s4 + 5 e) / 110

in units of the nominal K_vco/N (250 MHz/V at 1736.6 MHz). The term 5 e / 4 bends the estimate
by 0.31 of its value per band step, because the fine-tune gain rises with vctrl across a band.
The scale is x0.7 for G above 1.234, x0.93 above 0.953, x1.17 above 0.781 and x1.4 below, each
threshold (79/64, 61/64, 50/64) near the geometric mean of two neighbouring scales. Both constants (110 and 5) are
parameters of band_search (GAIN_NOMINAL_X4, GAIN_SLOPE_X16) and were set from the stand-in
tuning curves at typ, over which 208 channels at 200 kHz spacing land at 0.92 to 1.16 of the
nominal loop gain (computed from the curves with ideal counts, not simulated). The model runs
this rule itself, because it runs lindrel_ctrl.

.. list-table::
   :header-rows: 1

   * - Loop-gain term
     - Low
     - High
   * - scale quantisation and the rule against the stand-in curves, typ
     - 0.92
     - 1.16
   * - pump current from -40 to 85 C, taken as proportional to absolute temperature
     - 0.78
     - 1.19
   * - product, against 0.53 to 2.0 for 1.0 to 3.9 MHz
     - 0.72
     - 1.38

The drift term is an assumption for a ΔV_be-derived pump current, not a measured figure. The
rule takes the fine-tune gain as proportional to the band step, which the corner curves from
the characterisation have yet to confirm.

Lock
~~~~

``window`` passes a two-flop synchroniser on clk_ref. Lock is asserted after 128 consecutive
samples with window high and dropped on the first sample low, three cycles after that
comparison. Samples count only in CLOSE, OFFSET, LMS and TRACK, so lock is never asserted during
band search, in FAIL or in standby.

Calibration
~~~~~~~~~~~

The offset loop first searches the trim bit by bit from the top, one 32-edge window a bit,
clearing a bit when more than half the samples read late. It then tracks in 32-edge windows,
one trim step at a time, doubling the step up to 4 while successive moves go the same way.

LMS pairs the sampler's sign with the top three residue bits of the same edge, four edges old,
and skips residues within 1/8 of one half. It uses a step of 8 for the first 128 cycles of the
LMS state and 2 after that. A window of 256 edges counts as converged when it holds at least 16
updates, the gain moved by at most a quarter of them, the gain is off its rails (1024 and 4095)
and between 1/16 and 15/16 of the samples read late. The gain at the end of each such window
off the rails is kept as the good gain. On the time-out the sequencer sets
lms_fail, the gain returns to the good gain and LMS stops until the next retune. LMS freezes at
zero fraction.

At every retune and cold start the gain is carried over to the new channel, because it counts
DTC codes a VCO period. Eight cycles into PRECHARGE, once LMS has stopped, the gain is
multiplied by the old ratio N and divided by the new one (both to 11 fractional bits), and
loaded into LMS as its gain and good gain. The reset gain of 2400 belongs to 1736.6 MHz.

When the fraction lies within 1/32 of an integer (the top five fraction bits all 0 or all 1),
the residue sweeps slower than the loop follows it, and only the edge right after a wrap keeps
the sign of the gain error. LMS then updates on that edge alone, with a step that starts at 2
and doubles up to 32 while the sign holds, and counts a reversal as convergence.

Standby and wake
~~~~~~~~~~~~~~~~

SLEEP_ENTER holds the PFD and closes the clk_dtc gate, whose request passes two clk_dtc edges.
Four cycles later SLEEP drops osc_en, div_en and pump_en. ring_en stays high and vctrl is left
floating on the filter. Band, scale, gain, trim and the accumulator keep their values because
their clock is stopped, and the register block keeps accepting writes. At wake osc_en rises
for 8 cycles before div_en, which changes on a clk_ref edge. The clk_dtc gate opens two divider
edges after div_en, so the first edges after release never clock the logic, and pump_en rises
once the open gate is seen on clk_ref, with pfd_en one cycle later. Wake skips band search
unless the channel was written.

Bench presets
~~~~~~~~~~~~~

``benches/ctrl_preset.svh`` is included inside a cosim wrapper whose lindrel_ctrl instance is
``ctrl`` and which has the parameters N_INT, FRAC, GAIN, TRIM, BAND, SCALE, RESIDUE and TRACKING
and a 1 ps time unit. It forces the channel, band, scale, gain, trim and the sequencer's state
(TRACK, pump and PFD enabled, no precharge or discharge), resets every other register through the
two reset synchronisers from 1 to 2 ps, and releases 1 ps after the first rising clk_dtc edge.
From then on the accumulator holds RESIDUE, and its carries, the DTC code and the LMS residue
history are those of an accumulator that had been running on that channel with that gain, and
the gain is taken to belong to that channel at the next retune. With TRACKING at 1, lock is
asserted with its count full and LMS and the offset loop run. With TRACKING at 0, lock counts
from zero and the control register holds LMS and the offset loop off, so gain and trim stay at
their presets.

Verification
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Test
     - Simulator
     - What it checks
     - Result
   * - alignment test (``tests/rtl/lindrel_ctrl_tb.sv``)
     - Icarus
     - code and modulus timing on four channels, offset loop and LMS at two fractions and at
       two fractions within 1/32 of an integer, LMS frozen at zero fraction, start-up order,
       lock after 128 cycles and its drop, standby order and kept codes, retune on a write and
       in standby, band search and scale rule on a 2:1 band plan, band_fail, LMS time-out, gain
       rescaled to a new channel
     - 35 of 35
   * - band search test (``tests/rtl/band_search_tb.sv``)
     - Icarus
     - nearer band in both orders and on a tie, reach past both end bands, each pump scale
       against the rule worked in real numbers
     - 11 of 11
   * - reset test (``tests/rtl/reset_tb.sv``)
     - Icarus
     - unknown output bits at 457 samples in reset, after release and in a second reset
     - reset_unknowns = 0
   * - preset test (``tests/rtl/preset_tb.sv``)
     - Icarus and Verilator
     - the state after the preset and the fractional path continuing from it
     - 6 of 6 in each
   * - logic bench (``benches/logic_bench.sv``, bench logic)
     - Verilator, with the model
     - the cases below
     - failures = 0

The logic bench closes the logic's loops around the real-number model with the stand-in
parameters at typ. Its figures are model figures. The run named here is ``signoff sim`` of
bench logic on commit a0c7192.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Figures
   * - cold start 779.4 MHz
     - 4 of 4
     - lock after 20.3 us, tracking after 30.5 us, band 2, gain 2610 (ideal 2605)
   * - cold start 866.0 MHz
     - 4 of 4
     - lock after 19.9 us, tracking after 30.0 us, band 4, gain 2338 (ideal 2345)
   * - cold start 928.0 MHz (N = 29.0)
     - 4 of 4
     - lock after 20.1 us, tracking after 24.2 us, band 6, gain rescaled from 2400 to 2246 and
       held
   * - cold start 864.2 MHz (fraction 1/160)
     - 4 of 4
     - lock after 20.6 us, tracking after 44.3 us, gain 2349 (ideal 2350)
   * - every channel at 200 kHz spacing, each retuned from the one before
     - 3 of 3
     - 208 channels locked, worst 1.50 ppm, longest retune 34.0 us, each band within half a
       count of the nearest centre, no lms_fail
   * - 0.94 of a band step above band 3 (854.8 MHz)
     - 4 of 4
     - band 4 chosen, where bisection alone keeps band 3
   * - DTC spanning 0.8 of a period
     - 3 of 3
     - lms_fail, gain kept at 3940 (ideal 5100, above the rail), lock held
   * - sampler offset 150 ps
     - 5 of 5
     - gain 2338 (ideal 2345), trim 231
   * - every band 30% fast, target 779.4 MHz below band 0
     - 2 of 2
     - band_fail, state FAIL, pump tri-stated, lock not asserted in 2000 cycles
   * - loop stuck 3,000 ppm off
     - 2 of 2
     - lock dropped 14 cycles after the pump stopped, not asserted again in 2000 cycles
   * - retune from 784 to 915 MHz
     - 6 of 6
     - pump tri-stated and vctrl precharged, band 2 to band 5
   * - write in standby
     - 6 of 6
     - retune at wake
   * - standby and wake, 1 ms
     - 4 of 4
     - codes kept, no band search, lock again 3.7 us after wake

Known limits of this revision
-----------------------------

- The ring leaves its swing in the low bands near the top of the window at every corner.
- A reset from lock stresses the active-resistor gates to 1.72 V at typ (limit 1.65 V), with
  vctrl at the pump ceiling. vring does not fall when ring_en drops.
- The PFD pulses are 0.58 to 1.12 ns wide at zero phase error, because the pump's level
  shifters need that long, and the pump is on for 5 to 7% of each cycle.
- The model is not yet compared with the transistor loop (row model_agreement).

Model
-----

The real-number model in ``model/`` places one SystemVerilog module for each analog block
around the product logic (lindrel_ctrl, instance ``ctrl``) and runs in Verilator. It has no
time step. Each block acts at the clock edges, and between edges the filter and the oscillator
phase advance by their exact solutions. The filter trajectory is the closed form of R in series
with C1, both across C2, fed by a constant pump current or pulled by the precharge or discharge
switch. The oscillator integrates its tuning curve along that trajectory, linearised inside each
segment of the curve, and the divider edge is the time at which the phase reaches the count,
found by Newton iteration. Supply ripple enters the oscillator, the divider, the DTC and the
reference buffer through their pushing figures.

.. list-table::
   :header-rows: 1

   * - Module
     - Block
     - Behaviour
   * - model_ref_buffer
     - ref_buffer
     - delay with vcore pushing, drives clk_ref
   * - model_oscillator
     - vco
     - tuning curve of the selected band, avdd and vcore pushing, runs while ring_en and
       osc_en are high
   * - model_divider
     - divider
     - counts 16 + p oscillator cycles, reads p twelve cycles into each count, latency with
       vcore pushing, held while div_en is low
   * - model_dtc
     - dtc
     - delay of each of the 256 codes with vcore pushing, code read at the divider edge
   * - model_pfd
     - pfd
     - tri-state flip-flops with the reset width, sampler with its offset and trim step, window
       detector (0.5 ns, decided 1 ns after the later edge)
   * - model_pump
     - cp
     - up and dn currents against vctrl for each scale, leakage when tri-stated, precharge
       divider (3.6 kOhm to precharge_v) and discharge switch (3 kOhm), read off the cp netlist
   * - model_filter
     - lpf
     - R, C1 and C2, exact solution for each interval
   * - lindrel_model
     - top
     - 64 MHz reference source, the blocks and lindrel_ctrl

The parameters of a corner are the JSON file that ``model/characterise.py`` writes from block
simulations at that corner. ``model/model_harness.py`` checks it and writes the flat file that
the model loads with ``+params=FILE``. A missing key, a list of the wrong length, a value that
is not a finite number and an unknown record in the flat file stop the run. Until the
characterisation lands, the bench runs at typ alone on the stand-in file
``tests/cases/model_params_standin.json``, typed from this datasheet and the architecture by
its generator script, and stops at every other corner.

Driving the model
~~~~~~~~~~~~~~~~~

A testbench instantiates ``lindrel_model``, which generates the reference itself.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rst_n, standby
     - in
     - as on lindrel_ctrl
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, out
     - register bus of lindrel_ctrl, clk_ref domain
   * - lock
     - out
     - lock of lindrel_ctrl
   * - clk_ref
     - out
     - reference after the reference buffer, for the register bus

Build with ``--binary --timing --timescale 1fs/1fs`` and the sources that
``model_harness.sources()`` lists, and run with ``+verilator+rand+reset+1``. Registers then
start at ones, so the falling edge of rst_n reaches the asynchronous resets of the clk_dtc
domain, which sees no clock edge during reset. The testbench must drive rst_n from 1 to 0 in
its own process. The variables of ``lindrel_model_pkg`` can be changed after loading, for
example ``sampler_offset_s`` for a sampler offset case or ``dtc_delay_s`` for a DTC that
cannot span a period, and ``model.reference_shift_s`` moves the reference edges still to come.

The loop bench compares the model with the transistors through
``model_harness.step_response(params, channel_hz, band, scale, step_s, cycles, workdir)``. It
settles the loop at the channel with band and scale held by the control register's overrides,
lets LMS and the offset loop calibrate, moves the reference earlier by step_s right after a
PFD comparison, and returns the DTC-minus-reference error of each of the next cycles
comparisons.

Model bench
~~~~~~~~~~~

Bench ``model`` builds the model, runs the characterisation and then these runs:

Sweep
   Every channel at 200 kHz spacing in 779 to 787, 863 to 870 and 902 to 928 MHz (208
   channels) is written in turn to the channel register. After each write the bench waits for
   the tracking state with lock, then for LMS (two 256-cycle means of the gain within one LSB),
   and records the oscillator phase against the ideal channel at 1280 reference edges.
   spur_dbc is the largest tone of that record at or above 200 kHz (detrended, Hann window),
   as 20 log10(pi f A) for a peak time deviation A. Bandwidth and peaking come from the linear
   loop at each channel's lock point: the tuning slope at the mean vctrl of the record, the mean
   of the up and dn currents of the scale the logic chose, N, R, C1, C2 and a sampling delay of
   half a reference period.
Ripple
   At 783.0, 868.3 and 915.0 MHz a 10 mV amplitude, 100 kHz sine is applied to one rail once the
   loop tracks, with the gain and the trim then held. The figure is the peak-to-peak difference
   between the phase records with and without it, after the first ripple period. Held codes
   keep the sign-sign loops from taking another dither path in the disturbed run, which would
   otherwise read as a few picoseconds of added jitter at any ripple frequency.
Relock
   At the same channels, after 1 ms of standby. The figure runs from the first reference edge
   after standby falls to the end of the first 64-cycle window from which every window's mean
   frequency lies within 5 ppm.
Cold start
   At the same channels, from the release of rst_n to the tracking state with lock, which the
   logic enters once LMS has converged or timed out.

Figures from the model bench at typ, stand-in parameters, not characterised:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row and limit
   * - worst fractional spur
     - -38.4 dBc at 926.6 MHz (200 kHz offset)
     - spur, at most -35 dBc
   * - least and greatest closed-loop bandwidth
     - 1.75 and 2.51 MHz
     - bw_low and bw_high, 1.0 to 4.0 MHz
   * - greatest peaking
     - 1.48 dB
     - peaking, at most 2.5 dB
   * - ripple on avdd, on vcore
     - 6.5 and 15.1 ps peak to peak
     - ripple_avdd and ripple_vcore, at most 30 ps
   * - relock after 1 ms of standby
     - 4.75 us (12.6 mV droop)
     - relock, at most 5 us
   * - cold start
     - 34.3 us
     - cold_start (stretch), at most 40 us
   * - CPU for one channel
     - 0.14 s
     - model_cpu, at most 2 s
   * - channels without lock
     - 0
     - model_channels_locked, at most 0

The worst tones of the sweep lie off the 400 kHz raster of the fractional tones (200 to
650 kHz), so they are not harmonics of the residue pattern. The slow dither of the two
sign-sign loops is their likely source. One channel of 208 ends its retune with lms_fail and
keeps its last good gain.
