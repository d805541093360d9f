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
band through NMOS active resistors across each cell's outputs. The band for a channel is the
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
       latch, NMOS active resistors on vctrl and on a raised copy, with band legs), replica
       bias with vring regulator, CML buffer
     - 142 MOS, 10 HBT, 6 kit cells
     - 4.05 mA avdd (band 8, window centre)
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
     - RC slope reset by a latch, 8 binary loads of 1 to 128 separate cap_cmim units, threshold inverter
     - 36 MOS
     - 49 uA vcore (64 MHz)
     - dtc
   * - ref_buffer
     - self-biased squarer, copy of the divider's output stage, copy of the DTC at code 128
     - 53 MOS
     - 76 uA vcore
     - ref_buffer
   * - pfd
     - tri-state PFD of kit flip-flops with a delayed reset and an enable, lock-window detector,
       sampler with an 8-bit trim delay
     - 4 kit flip-flops, 14 other kit cells, 24 MOS
     - 83 uA vcore
     - pfd
   * - cp
     - level shifters, cascoded pump with 2-bit scale, standby tri-state, precharge, discharge
     - 58 MOS
     - 72 uA avdd besides its 50 uA reference
     - cp
   * - lpf
     - 8.5 kOhm rppd with 75 pF, and 4 pF, cap_cmim
     - passive
     -
     -

Block results
-------------

The bias, div2, lo_buffer and ref_buffer blocks are held to rows of their own in the sign-off
configuration. Every figure in this section comes from the block's own bench, run by ``signoff
sim`` at the corner named, on the schematic with estimated wire loads. Where a bench runs
several cases, the figure is the worst of them.

Bias
~~~~

The core sets 54 mV of delta-V_be (an 8:1 emitter ratio) across about 1.1 kOhm of rppd, and
seven cascoded hv PMOS copies deliver 50 uA each. A start-up device injects current into the
core until a copy of the core current, cascoded like the outputs, pulls its gate high. The bias
bench loads every output with a copy of the diode of the block that it feeds, and ramps avdd
from zero in 10 ns, 1 us and 100 us. Start-up time runs from the top of the ramp until the
slowest output reaches 90% of its current, and is zero when every output was there first.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - bias_current_low, least output (uA)
     - 50.79
     - 55.12
     - 43.49
     - at least 40
   * - bias_current_high, greatest output (uA)
     - 50.79
     - 55.13
     - 43.50
     - at most 60
   * - bias_startup, ramps that end more than 10% off
     - 0
     - 0
     - 0
     - 0
   * - bias_startup_time (us)
     - 0.124
     - 0.184
     - 0.078
     - at most 1

Besides its outputs, the core with its start-up and cascode branches draws 129 uA at typ (bias
bench).

Divide-by-2
~~~~~~~~~~~

Two CML latches with 0.4 mA tails and rppd loads form a loop clocked on opposite phases, so the
master drives I and the slave drives Q a quarter of an output period later. The clock is
AC-coupled onto a bias that keeps its high level near the clock pair collectors. The div2 bench
drives the block as the vco_buffer does, with 0.45 V a side about 1 V below avdd behind the
buffer's own 640 Ohm rppd load, and puts the divider's input capacitance on the same nets. I and
Q drive the two lo_buffers, each with 100 fF a side. The input runs at 1520, 1736.6 and
1900 MHz. Quadrature error is taken on the rising and the falling edges of ten output cycles at
each frequency, and swing is the least differential peak of any of those cycles.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - div2_swing, least differential peak (V)
     - 0.363
     - 0.416
     - 0.294
     - at least 0.2
   * - div2_quadrature (degrees)
     - 0.024
     - 0.075
     - 0.010
     - at most 1.5
   * - div2_ratio, error against half the input (MHz)
     - 0.003
     - 0.008
     - 0.001
     - at most 1

LO buffer
~~~~~~~~~

Each LO buffer is an AC-coupled npn13G2 pair with a 0.4 mA tail and 1.38 kOhm rppd loads. The
lo_buffer bench is the div2 bench measured at the LO ports, with 100 fF on each. The mismatch row
runs five fixed-seed samples at typ.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - lo_swing, least differential peak (V)
     - 0.534
     - 0.613
     - 0.428
     - at least 0.4
   * - lo_quadrature (degrees)
     - 0.028
     - 0.079
     - 0.007
     - at most 2
   * - lo_quadrature_mismatch, worst of five samples (degrees)
     - 0.66
     - 0.82
     - not run
     - at most 2

The mismatch row judges typ alone. Its slow figure comes from the same five samples run at
slow.

Reference buffer
~~~~~~~~~~~~~~~~

The reference is AC-coupled onto a replica-biased inverter (the squarer) and sharpened by a kit
inverter. A copy of the divider's output stage and a copy of the DTC at code 128 follow, so that
a change of vcore moves the reference edge as it moves the feedback edge. The squarer has no
copy in the feedback path, and row ref_delay_push holds its push. The ref_buffer bench drives a
0.6 V peak sine through 50 Ohm, and a square from a kit buffer through 50 Ohm. Each output is
loaded with a copy of the PFD's reference input (a kit flip-flop clock and the trim delay's input
inverter), a kit buffer for the clock root of the logic, and 30 fF of wire. Two more copies run
on vcore 10 mV above and below its value, and the push is their difference of delay over
20 mV.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - ref_duty, sine or square, further from 50% (%)
     - 39.8
     - 37.4
     - 41.7
     - 30 to 70
   * - ref_delay_push, squarer (ps/V)
     - 515
     - 670
     - 405
     - at most 750

The figures below carry no row. They are printed for the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - delay from the reference pin, sine (ps)
     - 2124
     - 2826
     - 1578
   * - delay from the reference pin, square (ps)
     - 2067
     - 2690
     - 1598
   * - push of the whole path (ps/V)
     - 2295
     - 3625
     - 1540
   * - vcore current (uA)
     - 76.1
     - 62.6
     - 97.6

Note that the copy in this block follows the divider's former TSPC output stage, while the
divider's output is now retimed by a kit flip-flop. The copy stands in ``signoff/pending`` until
it follows the flip-flop.

Crossings
~~~~~~~~~

The four benches were also run once at the crossings that the specification's ranges allow,
by ``signoff sim`` with the temperature and supply set on top of the slow and fast corners.
These runs are not part of the sign-off. Low supply means 2.375 V for avdd and 1.14 V for vcore.

.. list-table::
   :header-rows: 1

   * - Row
     - slow, -40 C
     - fast, 85 C, low supply
     - Limit
   * - bias_current_low (uA)
     - 35.87, missed
     - 67.11
     - at least 40
   * - bias_current_high (uA)
     - 35.87
     - 67.12, missed
     - at most 60
   * - bias_startup
     - 0
     - 0
     - 0
   * - bias_startup_time (us)
     - 0.134
     - 0.139
     - at most 1
   * - div2_swing (V)
     - 0.282
     - 0.430
     - at least 0.2
   * - div2_quadrature (degrees)
     - 0.099
     - 0.008
     - at most 1.5
   * - div2_ratio (MHz)
     - 0.011
     - 0.001
     - at most 1
   * - lo_swing (V)
     - 0.39987, missed
     - 0.651
     - at least 0.4
   * - lo_quadrature (degrees)
     - 0.099
     - 0.008
     - at most 2
   * - ref_duty (%)
     - 37.1
     - 41.1
     - 30 to 70
   * - ref_delay_push (ps/V)
     - 875, missed
     - 405
     - at most 750

The bias core current is PTAT and follows the rppd corner, so it leaves its window at both
crossings, and the LO swing follows it at slow and -40 C. The misses stand in the pending list.

PFD, sampler and charge pump
----------------------------

The PFD holds two kit flip-flops (sg13g2_dfrbp_1) with D tied high, clocked by the reference
and by the DTC output. Once both are set, an a21oi gate and a dlygate4sd3 cell reset them
together, which stretches the overlap so that the pump's level shifters pass both pulses at
zero phase error. The enable enters the same gate, so en low holds both flip-flops in reset
with up and dn low from the operating point on. The logic raises pfd_en with or after pump_en.

The lock window is a third kit flip-flop. The OR of the two PFD states rises on the earlier
edge and clocks it through dlygate4sd3, dlygate4sd2 and a buffer, about 0.55 ns at typ. Its D
input is up XNOR dn, which is high once both edges have arrived, so window reads 1 when the
later edge came within that delay. The result holds until the next comparison, and en low
clears it.

The sampler is a kit flip-flop clocked by the DTC output through the 8-bit trim delay. It
samples the reference through a copy of the trim delay held at code 55, which takes the
flip-flop's setup time out so that code 128 decides near zero skew. early is taken from its
Q_N and is 1 when the DTC edge came before the reference.

The pump has seven unit sources and sinks, each with its switch placed between the current
device and its cascode. Mirror legs of 3, 1 and 2 units set the scale (x0.7, x0.93, x1.17 and
x1.4 of 100 uA), and the dn reference leg copies one up unit into the NMOS mirror. Each of up
and dn passes the en gate and a level shifter, whose latch devices are starved from the input
while it pulls the opposite node down. Two hv inverters drive the up switch and one drives the
dn switch. After the switches open, each cascode keeps draining its source node into vctrl,
and a 250 fF cap_cmim on the dn cascode source makes the two tails equal. In standby the
switch drives are gated and the bias gates clamped. vctrl can be precharged to 0.74 avdd
through an rppd divider, and discharged to vss.

.. list-table:: pfd ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vcore, vss
     - supply
     - core rail
   * - ref
     - in
     - reference from ref_buffer
   * - div
     - in
     - DTC output
   * - trim7 to trim0
     - in
     - sampler trim code, 1.6 ps steps at typ, code 128 near zero skew
   * - en
     - in
     - pfd_en, low holds the PFD flip-flops in reset with up and dn low
   * - up, dn
     - out
     - pump pulses
   * - early
     - out
     - sampler, 1 when the DTC edge came before the reference
   * - window
     - out
     - 1 when the last reference and DTC edges lay within the lock window, settled within 2 ns
       after the later edge and held until the next comparison

Figures from the schematic, each from ``signoff sim`` of the named bench at the named corner.
The cp figures come from its runs with the 1 Tohm shunt option in place.
The static offset comes from the pfd_cp bench, where the PFD drives the pump into the loop
filter with vctrl at the window centre (0.74 avdd), the reference and DTC edges pass 100 Ohm and
kit buffers, and the net charge of the third comparison is brought to zero by two trial skews
and a secant step. The static offset runs were made before early was taken from Q_N, which
the pfd_cp bench only loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - typ
     - slow
     - fast
     - Bench
   * - shorter of up and dn at zero phase error
     - pfd_reset_width, at least 550 ps
     - 853 ps
     - 1190 ps
     - 618 ps
     - pfd
   * - up and dn while en is low
     - pfd_enable_hold, at most 0.1 V
     - 1.6 uV
     - 1.3 uV
     - 2.0 uV
     - pfd
   * - lock window edge, DTC late and DTC early
     - pfd_window, 300 to 800 ps
     - 548, 530 ps
     - 745, 745 ps
     - 380, 389 ps
     - pfd
   * - window settled after the later edge
     - pfd_window_settle, at most 2000 ps
     - 1297 ps
     - 1808 ps
     - 928 ps
     - pfd
   * - sampler offset at code 128 (negative: decides with the DTC edge ahead)
     - sampler_offset, at most 50 ps
     - -2.4 ps
     - -12.2 ps
     - 1.5 ps
     - pfd
   * - trim step (span)
     - sampler_trim_step, 1.18 to 3.3 ps
     - 1.58 ps (404 ps)
     - 2.57 ps (654 ps)
     - 1.02 ps (259 ps), missed
     - pfd
   * - static offset at x0.7 and x1.4 (negative: DTC edge ahead)
     - static_offset, at most 100 ps
     - -24.2, -21.4 ps
     - -26.6, -17.7 ps
     - -4.4, -24.3 ps
     - pfd_cp
   * - pump current on the loop's pulses, x0.7 and x1.4
     -
     - 76.3, 150.5 uA
     - 77.5, 151.9 uA
     - 73.6, 150.5 uA
     - pfd_cp
   * - largest up/dn mismatch, 1.3 V to avdd - 0.25 V, x0.7, x0.93, x1.17, x1.4
     - cp_mismatch, at most 6%
     - 5.6, 5.6, 6.2, 7.1%
     - 5.8, 6.4, 7.6, 9.6%
     - 4.0, 3.4, 3.0, 2.7%
     - cp
   * - leakage into the filter in standby, 1.3 V to avdd - 0.25 V
     - cp_leakage, at most 2 nA
     - 0.016 nA
     - 0.022 nA
     - 0.015 nA
     - cp

The cp bench also prints the up and dn currents at seven points of vctrl for each scale
(iup_ua_scaleK_J, idn_ua_scaleK_J at vctrl_v_J), which the model reads as its pump curves, the
up current at 0.05 V steps above the window as a share of its value at the window top
(up_share_scaleK_J), which shapes the model's pump ceiling, and its standby leakage (leak_na). The pfd bench prints the reset width (min_pulse_ps), the signed
sampler offset (offset_ps) and the trim step (trim_step_ps). Its charge figures
(zero_charge_fc, pump_gain_ua) come from the first comparison after en rises, before the pump's
cascode nodes reach their periodic state, and are not the static offset. The pump current on
the loop's pulses is the slope of the pfd_cp bench's net charge against skew, which the model
can use to scale the DC curves.

An isolated 1 ns dn pulse at x0.93 delivers 22 fC within 10 ns at slow (43 fC at typ), against
154 fC (116 fC at typ) for an up pulse in the cp bench, because the sink first discharges the
dn cascode source and its 250 fF before current flows from vctrl. The net charge at lock balances within 27 ps of
skew at every corner (pfd_cp bench), but an isolated dn pulse acts more slowly than an up
pulse, so the model should take its pump gain from the pfd_cp slope and not from these
isolated-pulse charges.

Sign-off cost
-------------

Every bench prints its CPU seconds a run as cpu_s, ``make signoff`` lists them after the verdict,
and ``.ci/run`` prints CI's wall and CPU time. The plan allows the sign-off run 200 CPU-minutes,
so that CI fits its 120 minutes on a machine of two cores. The figures below come from the
clean-clone run on 9c0d242 (8 cores, 2155 s of wall time, 240.0 CPU-minutes in all, of which
230.6 in bench runs), in CPU seconds a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - typ
     - slow
     - fast
     - Budget, three corners
   * - loop
     - 2278
     - 2307
     - 170, stops at its band choice
     - 90 minutes
   * - vco
     - 417
     - 324
     - 921
     - 30 minutes with ring
   * - ring
     - 252
     - 223
     - 343
     -
   * - model (typ samples 1 to 4: 489, 450, 474, 468)
     - 451
     - 472
     - stops in its characterisation
     - 40 minutes
   * - reset
     - 286
     - 275
     - 584
     - 40 minutes with the rest
   * - pfd, pfd_cp
     - 197, 114
     - 156, 117
     - 150, 98
     -
   * - divider, dtc
     - 169, 93
     - 165, 107
     - 222, 92
     -
   * - ref_buffer, cp
     - 118, 62
     - 118, 66
     - 119, 61
     -
   * - bias, div2, lo_buffer (and five lo_buffer samples at typ, 26 to 29 s each)
     - 21, 25, 28
     - 21, 32, 33
     - 19, 29, 31
     -
   * - logic (no corners)
     - 47
     -
     -
     -

Against the budgets the loop bench takes 79.3 CPU-minutes, the vco and ring benches 41.3, the
model bench 46.7 with fast and sample 5 stopping early, and the other benches 63.3. The run is
therefore over its 200 minutes, and no whole run on two cores has been made. ngspice reports its
analysis times as wall-clock, so the minutes a step given with the loop runs below grow with the
machine's load, while cpu_s counts only a bench and its simulations.

Loop verification
-----------------

One time step of the whole loop on transistors takes about 25 ms at typ (ten-cycle run, wall time
on the shared machine of the clean-clone run on 9c0d242), so settling it would take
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
   reference is placed 1 ns ahead of that edge. The logic releases the PFD 6 ns before this
   step, which leaves 4 ns after d_cosim's 2 ns delay for the PFD's reset to release (0.73 ns
   at slow, through its delay gate) ahead of the reference edge. The run lasts six time constants of the slowest closed-loop pole past the step, as the
   measured oscillator gain, the pump scale and the filter give it, and the last 64 reference
   cycles are judged. The filter's R, C1 and C2 are fitted to its admittance at the corner, and
   the pump current is taken at its nominal scale and 20% above, the larger time constant
   setting the run, because the pumps characterised at typ and slow run 7 to 16% above nominal.
   At slow the filter reads 9.34 kOhm and 82.7 pF, and the run lasts 4.88 us for a time
   constant of 642 ns, where the nominal filter's 428 ns left 5.9 to 7.0 ppm in the window.

Ten-cycle run
   Every block is transistors. The run starts from the settling run's state where its judged
   window begins, six time constants past the step, at the last DTC edge before that point: the
   accumulator residue, DTC gain and sampler trim of the logic, and the voltages of vctrl and of
   the filter's zero node. The settling run pauses there, writes its vectors and goes on through
   its window, so the ten-cycle run is simulated at the same time. A first pause at four time
   constants gives a state from which the whole loop's operating point is solved ahead, and at
   the start that operating point guides the corner's own, which then takes seconds. Where it
   does not converge, the operating point is solved again from the blocks' own, as described
   below. The reference is placed from the mean phase offset of the 32 cycles before the start,
   and each cycle's error and charge are judged against the offset and charge of the whole
   judged window. A probe of four reference cycles with the PFD held finds
   the transistor divider's own edges after start-up, and the reference is placed so that the
   third DTC edge comes 200 ps late against the settled offset. The probe checks that the
   divider periods before and after that edge differ by less than 5% of a reference period. Over
   the next ten reference cycles the bench counts the oscillator edges of every divider cycle
   against the ratio set for it, pairs the edges as the PFD does, and takes each cycle's net
   pump charge from the change of charge on the filter's two capacitors between points 1 ns
   ahead of each pair. Against the mean charge per cycle of the settling run's judged window,
   this charge must have the sign of the error, and the error must be smaller after ten cycles
   than at the step. Active power is taken from the last four cycles.

   d_cosim sets every output to zero when it is created and passes the logic's first values
   only after its 2 ns delay, so through the kit inverters band, p, the DTC code, the trim and
   the pump scale would start at their highest codes. Each of these lines is therefore given an
   ``.ic`` at the level that the preset logic drives, which ``benches/preset_levels.sv`` reads
   from the compiled wrapper. An ``.ic`` holds a node only in the operating point, so the lines
   still pulse to their highest codes for the first 2 ns, but the ring, its bias and the pump
   leave the operating point in their preset states.

   The whole loop's operating point is solved once under the kit's typical models, in a run of
   two steps from the line levels and the operating points of the bias core and the divider
   alone (given as ``.ic``), and then at the corner from every node of that one, because at slow
   the corner's own search failed. Every node of the corner's operating point is given as
   ``.nodeset`` to the probe and the run, so both start from the loop's own operating point and
   find it within seconds. The ring takes no hint of its own.

   ``make ten-cycle CORNER=typ FROM=folder`` runs the ten-cycle part alone from the state at
   the last DTC edge of an earlier loop folder's settling run, its end rather than the start of
   its window (its ``settling.raw``, ``ctrl_state.txt``, corner header
   and cells, and the band, scale and settling step from ``choice.json`` or its log). It is for
   design work only, and the loop bench always runs both parts. The ten-cycle run writes into
   its own ``ten_cycle`` folder, so that a loop folder keeps the settling run's state.

The sampler trim spans about 200 ps either side of zero skew, so the static offset at the PFD
is held to 100 ps (own row lock_static_offset), leaving the other half for the sampler's own
setup offset.

The figures below come from the loop bench in the clean-clone run on commit bf76bd2
(schematic netlists, 1736.6 MHz, N = 27 + 2254438/2^24). The loop bench on c535516 (signoff sim
at typ and slow, side by side on two cores) read the same figures, and it gives the CPU time.
ngspice reports its analysis times as wall-clock, so the minutes and ms a step below grow with
the machine's load, while the CPU time counts only the bench and its simulations. At fast the bench stops at its band
choice: band 0 there gives 1927 MHz/V at the channel at 1.729 V, and at the lowest pump scale
the loop gain is 5.4 times the plan's, more than the scales' 2:1 span can bring within 2:1 of
it, so fast has no loop figure and the bench stops there after 171 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Run
   * - band, preset vctrl, fine-tune gain at vctrl
     - 6, 1.954 V, 220 MHz/V
     - 12, 1.583 V, 157 MHz/V
     - tuning runs on transistors
   * - pump scale, slowest closed-loop time constant
     - x1.17, 502 ns
     - x1.4, 642 ns
     - tuning runs, filter fitted at the corner
   * - frequency error, last 64 cycles (rows lock and lock_typ, at most 5 ppm)
     - 0.80 ppm
     - 2.71 ppm
     - settling run
   * - rms phase error at the PFD, last 64 cycles (rows lock_phase and lock_typ_phase, at most 10 ps)
     - 2.30 ps
     - 4.64 ps
     - settling run
   * - static offset at the PFD (row lock_static_offset, at most 100 ps), DTC edge ahead when negative
     - 18.1 ps (-18.1)
     - 20.3 ps (-20.3)
     - settling run
   * - reference spur (stretch, at most -45 dBc)
     - -47.2 dBc
     - -47.7 dBc
     - settling run
   * - mean net charge a cycle, and its spread
     - -0.06 fC, 0.33 fC
     - -0.10 fC, 0.87 fC
     - settling run
   * - DTC gain and sampler trim at the end
     - 145.0 codes a period, 117
     - 113.1, 109
     - settling run
   * - length, steps, wall ms a step
     - 4.05 us, 88,743, 23.5 ms
     - 4.88 us, 100,813, 24.2 ms
     - settling run
   * - frequency error and offset shift of the 32 cycles before the ten-cycle start
     - 2.66 ppm, -1.2 ps
     - 5.88 ppm, -0.4 ps
     - settling run
   * - divider cycles with a wrong count (rows lock_count and lock_typ_count, none allowed)
     - 0 of 10
     - 0 of 10
     - ten-cycle run
   * - cycles whose charge does not oppose the error (rows lock_correction and lock_typ_correction, none allowed)
     - 0 of 10
     - 0 of 10
     - ten-cycle run
   * - error against the settled offset at the step and after ten cycles, and their ratio (row lock_step_decay, below 1)
     - 198 ps, -681 ps, 3.43, missed
     - 200 ps, -1974 ps, 9.88, missed
     - ten-cycle run
   * - active power, last four cycles (row power_active at typ, at most 28 mW)
     - 18.7 mW
     - 20.4 mW
     - ten-cycle run
   * - DTC period at the probe's last edges against the reference
     - -1.23%
     - -2.03%
     - ten-cycle run
   * - probe steps, run steps, wall ms a step of the run
     - 5,583, 17,833, 38.0 ms
     - 5,802, 18,675, 38.6 ms
     - ten-cycle run
   * - wall minutes of the loop bench, and of its ten-cycle part from the start state
     - 46.9, 19.7
     - 52.1, 17.0
     - both runs
   * - CPU time of the loop bench, its simulations included (signoff sim on c535516)
     - 2348 s
     - 2475 s
     - both runs

Every divider cycle counted its ratio (27 or 28) and every cycle's charge opposed the error at
both corners. The error fell from 200 ps through zero within two cycles and then kept falling,
because the transistor ring runs 1.23% (typ) and 2.03% (slow) fast against the settling run's
curve at the settled vctrl. The ring is still settling from the loop's operating point, which
is that of a ring at rest. With a probe of six cycles the typ period read 0.99% short and the
ratio 2.56 (0c6e042 with the probe set to six cycles), and from an operating point held by the
blocks' ``.ic`` hints the same settled state read 0.58% fast and a ratio of 0.71 (f56dd97), so
the figure follows how the run starts more than how the loop corrects. The first cycle at
slow took 111 fC more than the settled charge at 199 ps late. Before the PFD was released
6 ns ahead, it lost the first reference edge at slow, and the first two cycles took 1506 fC and
441 fC less than the settled charge.

The plot below comes from the typ settling run of the clean-clone run on bf76bd2 (schematic, behavioural
oscillator and divider), drawn by doc/plots/lock_transient.py.

.. image:: lock_transient.png

Oscillator
----------

Each ring cell is a four-emitter npn13G2 pair over a cascoded sg13_hv tail, with lv PMOS
symmetric loads and a cross-coupled latch from vring. The tail has a base leg of 15 units of
46 uA and legs of 8, 4, 2 and 1 steps of 31 uA switched by band[3:0], so a cell draws 0.69 mA in
band 0 and 1.16 mA in band 15. ring_bias copies the tail at one tenth in a replica half-cell,
whose folded-cascode amplifier sets the load bias for a 0.8 V swing, and an sg13_hv PMOS pass
device holds vring at V_be + 0.8 V. Self-heating is turned off in the model of every HBT of the
oscillator, because with it the operating point of band 15 at the window centre did not
converge.

An active resistor across a cell's outputs conducts at the output crossing only once its gate
is a threshold above the output common mode, about 1.8 V at typ, which lies in the middle of the
window. The window is therefore tuned by two groups of lv NMOS active resistors:

- The low half is tuned by devices whose gate is vraised, a copy of vctrl lifted about 0.45 V by
  an lv PMOS follower in ring_bias. A second follower from vring takes the current once vctrl
  passes vring, so vraised never runs more than about 0.5 V above vring.
- The high half is tuned by devices on vctrl itself, each with 5 to 25 kOhm of rppd on either
  side, which flattens their conductance near the pump ceiling.

Both groups have legs switched with the band, capped near 40 uS (band3), 30 uS (band2, left off
in bands 12 to 15) and 20 uS (band1). Their gates are passed from vctrl and vraised by sg13_hv
PMOS switches driven through level shifters, and an off leg rests near vbase, below its turn-on.
Only gates reach vctrl, so the oscillator draws no DC current from the filter in any band.

The vco bench measures every band at five vctrl points from the window floor (the replica's low
level plus an lv NMOS threshold) to the pump ceiling (avdd - 0.25 V). Each band is one transient
from its own operating point at the pump ceiling. It settles there for 32 ns and then steps down
the window, 1 ns a step, holding 6, 6, 7 and 8 ns at the lower points. The window is walked
downwards because the raised copy of vctrl falls through its follower but rises only on its
2.5 uA source, about 10 mV/ns, and the lowest points hold longest because that copy moves there.
Each point's frequency comes from the rising zero crossings of the differential output in the
last 2.5 ns of its hold, interpolated between time points, and its swing, gate voltages and tail
level from the same span. A point with fewer than two rising edges there counts as a stopped ring,
with no swing, and fails. The time step is a fiftieth of the shortest period met in the band, and
the band is run again when the step was too long. A time step of the ring and its bias costs about
3.4 ms of CPU at typ (band 8 at the window centre, 3.7 Newton iterations a step), so a band of
59 ns costs 15 to 30 s. The start-up kick holds 20 uA into one ring node
at the operating point, because the balanced point of some bands was not found without it, and
the bench withholds every figure when a band finds no operating point or its tail or vring
reference filter starts more than 0.1 mV off its dc value. Its figures below come from the
schematic with estimated wire loads, run by ``signoff sim signoff/lindrel.toml vco --corner
CORNER``. The gain spread counts the segments that a channel can lock in, inside 1558 to
1856 MHz and within half a step of the band's centre. The band
reach is the least reach above or below a band's centre, less half the step to its neighbours.
Only points of at least 0.6 V swing count for the range ends, the overlap and the reach, because
the ring tap reaches vco_buffer halved, and 0.6 V keeps its pair fully switched (4.6 V_T at 85 C)
with a margin of 2, so div2 and the divider's first CML cell get their full swing.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - typ
     - slow
     - fast
   * - lowest full-swing point of band 0 (osc_low, at most 1520 MHz)
     - 1190.2 MHz
     - 1063.6 MHz
     - 1383.0 MHz
   * - highest full-swing point of band 15 (osc_high, at least 1900 MHz)
     - 2781.6 MHz
     - 2162.0 MHz
     - none, missed
   * - least overlap of neighbours (osc_overlap, at least 15 MHz)
     - 58.6 MHz
     - 16.8 MHz
     - missed
   * - least swing (vco_swing_min, at least 0.6 V)
     - 0.684 V
     - 0.745 V
     - 0 V, missed
   * - fine-tune gain where channels lock
     - 118 to 252 MHz/V
     - 113 to 185 MHz/V
     - 102 to 25164 MHz/V
   * - gain spread (vco_gain_spread, at most 2)
     - 2.13, missed
     - 1.64
     - 247.5, missed
   * - band reach margin (vco_band_reach, at least 0)
     - 22.0 MHz
     - 6.3 MHz
     - missed
   * - largest lv gate voltage, every band and point (vco_gate_stress, at most 1.65 V)
     - 1.51 V
     - 1.49 V
     - 1.57 V
   * - window, floor to ceiling
     - 1.36 to 2.25 V
     - 1.35 to 2.13 V
     - 1.38 to 2.38 V
   * - avdd current, band 8 at the window centre
     - 3.95 mA
     - 3.85 mA
     - 4.00 mA
   * - largest move of a band's top reading over the 2.5 ns before it (settle_max_pct)
     - 0.23%
     - 0.17%
     - 27.7%
   * - bench CPU time (cpu_s)
     - 377 s
     - 270 s
     - 864 s

The typ column comes from ``make plots`` on 68a9919, the slow and fast columns from 95c580e, with
the same deck. At typ and slow every point runs at full swing. At fast bands 0 to 2, 7 and 8 keep
full swing at every point. Band 3 starts at 2677 MHz at the window top and runs at 5148 MHz with
0.29 V one point down, band 4 runs at 6268 MHz with 0.12 V at the top, bands 3 to 6 stop further
down, and bands 9 to 15 run at 2.6 to 4.5 GHz with 0.49 to 0.66 V, below 0.6 V at their upper
points. Started from each point's own operating point, the former bench read every fast band at
full swing but 10 to 15, so the state that the ring holds at fast follows its history. The fast
bench's time grows with the 4 to 6 GHz small-swing modes, whose time step is a fiftieth of
their period.

The bench reads the ring once the bias that a band step moves has settled, but not the 65 kHz
reference filters, which the ring's start from rest displaces and which return over microseconds.
Run by hand on the bench's netlist at typ, band 8 at the window centre read 1877 MHz at 30 ns,
1760 MHz at 1.15 us and still falling, and 1706 MHz once both filters had been held at their dc
values for 25 ns. From 50 ns to 1.45 us band 7 at the window centre fell from 1806 to 1696 MHz and
band 15 at the window top from 2748 to 2515 MHz (20 ps steps), both still falling. Band 7 at the
window top left full swing about 100 ns after its start and ran at 62 MHz to 1.5 us. The table therefore gives the ring some tens of nanoseconds after its start,
about 9% or more above its settled frequency, and the settling stays listed as open.

The holds were checked at typ by doubling the settle and every hold (48 ns, then 12, 12, 14 and
16 ns) on bands 0, 5, 8, 12 and 15, with the deck of 208cf59, which reads as this one. The top
points moved by -0.68 to +0.48% and the lower points by +0.06 to -0.66%, the floor always lowest,
-0.47 to -0.66%. The longer run reads each floor about 43 ns later, over which the reference
filters' return alone lowers band 8 by about 0.3% (0.135 MHz a nanosecond at its window centre),
so the readings do not depend on the holds to better than about 0.4%.

The loop's channel at 1736.6 MHz lies nearest the centre of band 7 at typ:

.. list-table::
   :header-rows: 1

   * - vctrl (V)
     - 1.360
     - 1.582
     - 1.805
     - 2.027
     - 2.250
   * - band 7 at typ (MHz)
     - 1699.4
     - 1750.2
     - 1804.3
     - 1856.5
     - 1889.0

The plot comes from the typ vco bench of ``make plots`` on 68a9919 (schematic), drawn by
doc/plots/tuning_curves.py.

.. image:: tuning_curves.png

Ring modes
~~~~~~~~~~

The ring must come up in its full-swing mode and stay there whatever state the logic leaves it
in. Six properties give that, and each is a row of the ring bench (``benches/ring.py``, a command
bench on the vco cell's netlists). The bench breaks the ring in a copy of the vco subcircuit at
the first cell's inputs. The first cell is driven from ideal sources, and the nets that drove it
keep a copy of that cell as their load. Copies of a cell take every bias net through an ideal
buffer, so they load neither the bias nor the ring's shared nodes. The full ring, unchanged,
runs the histories. Every deck is written into the run folder with its includes, so a designer
can rerun it there with ``ngspice -b``.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Measurement
     - Points
   * - ring_latch_ratio (at most 0.7)
     - A copy of one cell with both inputs on vbase, and vctrl on vss so that every active
       resistor is off. A 1 MHz current into one output gives the cell's self and cross
       impedances, and the figure is the cross conductance (the latch gm) over the self
       conductance (loads and device outputs) at balance.
     - bands 0, 3, 8 and 15
   * - ring_low_loop_gain (at most 0.5)
     - AC of the broken ring driven differentially, 1 MHz to 40 GHz at 50 points a decade. A
       crossing is where the unwrapped phase of returned over driven passes a multiple of 360
       degrees, with the ring's inversion inside the loop. The ring mode is the highest crossing
       with gain above one, and the figure is the largest gain at a crossing below it.
     - bands 0, 3, 8 and 15 at the window floor and at the pump ceiling
   * - ring_cm_loop_gain (at most 0.5)
     - The same AC driven in common mode, largest gain at any crossing.
     - as above
   * - ring_small_signal_growth (above 1.1)
     - The broken ring closed through an ideal limiter of gain 10, whose level steps through
       nine values for 1.6 ns each, so the loop runs at the zero-phase frequency of each level.
       The fundamentals of the drive and the return over the last 0.9 ns of a level give the
       ratio. The full-swing amplitude is where the ratio falls through one, and the figure is
       the least ratio from 50 mV to 80% of it.
     - as above
   * - ring_settle_ns (at most 20 ns)
     - In the history run the band steps to the band that band search counts before it (band
       XOR 1) for 8 ns and back. The frequency in 1 ns windows is compared with the last 3 ns of
       the 25 ns that follow, and a run still drifting there reads 25 ns.
     - band 0 at the floor, band 15 at the ceiling
   * - ring_history_spread_pct (at most 0.5%)
     - One transient a point: a start from rest (20 ns), the band-search step above, then en
       low for 15 ns with vctrl on vss, en high and vctrl ramped from vss after 5 ns over 5 ns,
       then en low for 15 ns and high again with vctrl held. Each history is read over the last
       3 ns of its segment (20, 25, 30 and 30 ns after it), and each needs 0.6 V of swing.
     - as above

An amplitude is the fundamental of the differential voltage, which for a sine equals the
single-ended peak-to-peak swing. Current kicks of 200 uA for 100 ps into one ring node at the
start and 1 ns after each en rise stand in for noise, because a ring at its balanced point stays
there in simulation. A point that leaves the full-swing mode (less than 0.6 V, or no crossing in
a read window), an operating point not found, or a latch cell off balance fails the run, so
signoff reads none of the rows at that corner. The bench still prints every figure it has, and
its log names the point where each worst value sits.

The netlist has no way to hold vring while the tails restart: en low shuts the pass device and
pulls vring to vss. The wake is therefore en low and high again, with the tail and vring
references held on their filters, vring and the tails restarting together, and vctrl held by
the bench's source through 1 kOhm against the reset pull-down. The precharge history is the
start the logic gives after reset, with vctrl on vss until vring is up.

The limiter loop is a describing-function measurement. Its full-swing amplitude (0.3 to 0.67 V at
typ) lies below the running ring's differential fundamental of about 0.9 V, and at its largest
levels it runs above the ring's own frequency in the low bands (1.8 GHz against 1.18 GHz in band
0 at the floor at typ). A sine drive at a fixed frequency found the same zero-phase frequency in
that case within about 0.1 GHz, with ratios up to 0.16 higher (a hand run of the bench's deck at
typ, outside the bench), so the difference lies in the describing function and not in the
limiter. The window ends follow the vco bench, with the floor read from band 8's operating point
with vctrl on vss (1.356 V at typ, against 1.36 V in the vco bench).

The figures below are the worst over each row's points, from the schematic with estimated wire
loads, run by ``signoff sim signoff/lindrel.toml ring --corner CORNER -j 1`` (at slow and -40 C
with ``--at temp=-40``) on 6fb89a9, and at fast on bf378fb, whose bench differs only in reading a
slow growth level over its whole segment, which no fast level needed. The bench of 5c8f63f read
the same figures at typ, in 245 s of CPU. Every run failed on its history points, so signoff took
none of its rows. The point of each worst value is given beside
it, as band and window end.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - typ
     - slow
     - fast
     - slow, -40 C
   * - latch gm over load conductance (ring_latch_ratio, at most 0.7)
     - 0.529, band 0
     - 0.531, band 0
     - 0.526, band 0
     - 0.518, band 0
   * - least dI/dV_d of a cell over +-0.6 V, vctrl on vss
     - 113 uS, band 0
     - 102 uS, band 0
     - -104 uS, band 3
     - 76 uS, band 0
   * - differential loop gain below the ring mode (ring_low_loop_gain, at most 0.5)
     - 9.61 at 41 MHz, 15 floor
     - 6.58 at 46 MHz, 15 floor
     - 16.9 at 32 MHz, 15 floor
     - 17.0 at 26 MHz, 8 floor
   * - common-mode loop gain (ring_cm_loop_gain, at most 0.5)
     - 1.79 at 566 MHz, 15 floor
     - 0.505 at 386 MHz, 15 floor
     - 39.6 at 418 MHz, 15 floor
     - 14.7 at 307 MHz, 8 floor
   * - lowest ring-mode crossing
     - 4.52 GHz, 0 floor
     - 3.80 GHz, 0 floor
     - 5.45 GHz, 0 floor
     - 4.17 GHz, 3 floor
   * - least growth, 50 mV to 80% of full swing (ring_small_signal_growth, above 1.1)
     - 1.187, 0 ceiling
     - 1.156, 0 ceiling
     - 1.207, 0 ceiling
     - 1.194, 15 ceiling
   * - settle after the band-search step (ring_settle_ns, at most 20 ns)
     - over 25 ns, 0 floor
     - over 25 ns, 0 floor
     - over 25 ns, 0 floor
     - over 25 ns, 0 floor
   * - history spread (ring_history_spread_pct, at most 0.5%)
     - 100.4%, 15 ceiling
     - 93.3%, 15 ceiling
     - 112%, 0 floor
     - none, no point with a crossing after every history
   * - bench CPU time, one core, machine shared
     - 263 s
     - 247 s
     - 358 s
     - 298 s

The histories at the two points read as follows (frequency, then the single-ended swing of p1,
over the last 3 ns of each segment):

.. list-table::
   :header-rows: 1

   * - Corner and point
     - rest
     - band-search step
     - precharge from vss
     - wake
     - settle
   * - typ, band 0 floor
     - 1179.2 MHz, 0.79 V
     - 1181.6 MHz, 0.78 V
     - 1315.2 MHz, 0.81 V
     - 1514.0 MHz, 0.74 V
     - over 25 ns
   * - typ, band 15 ceiling
     - 2779.6 MHz, 0.70 V
     - 2756.9 MHz, 0.69 V
     - 6119.1 MHz, 0.28 V
     - 7589.7 MHz, 0.17 V
     - 19.0 ns
   * - slow, band 0 floor
     - 1055.2 MHz, 0.85 V
     - 1050.8 MHz, 0.84 V
     - 1065.4 MHz, 0.88 V
     - 1164.7 MHz, 0.83 V
     - over 25 ns
   * - slow, band 15 ceiling
     - 2114.8 MHz, 0.82 V
     - 2156.8 MHz, 0.80 V
     - 3801.6 MHz, 0.52 V
     - 5214.5 MHz, 0.28 V
     - 20.0 ns
   * - fast, band 0 floor
     - 1368.4 MHz, 0.73 V
     - 1386.2 MHz, 0.72 V
     - 1957.7 MHz, 0.66 V
     - 3733.9 MHz, 0.32 V
     - over 25 ns
   * - fast, band 15 ceiling
     - 4535.8 MHz, 0.53 V
     - no crossing, 0.45 V
     - 9453.7 MHz, 0.13 V
     - 11242 MHz, 0.08 V
     - none
   * - slow and -40 C, band 0 floor
     - 1330.2 MHz, 0.77 V
     - 1308.0 MHz, 0.77 V
     - 4417.8 MHz, 0.22 V
     - stopped, 0.03 V
     - over 25 ns
   * - slow and -40 C, band 15 ceiling
     - no crossing, 0.69 V
     - no crossing, 0.68 V
     - 10032 MHz, 0.06 V
     - stopped, 0.03 V
     - none

So the ring of this revision holds a small-swing mode at 3.7 to 11 GHz after a precharge or a
wake at every corner, and at slow and -40 C band 15 at the ceiling keeps its outputs 0.17 to
0.88 V apart from rest on, with a ripple of 0.7 V on each. The low differential crossing through
the base coupling network lies at 26 to 67 MHz at every point, with a gain of 2.5 to 17, and the
common-mode loop reaches 14.7 and 39.6 at 307 and 418 MHz at the crossing and at fast. Band 0 at
the floor is still drifting 25 ns after the step at every corner, and after the precharge and
wake it has not come back to its rest frequency within 30 ns of en. The latch itself is
monostable at balance everywhere (at most 0.53). In band 15 at fast it is nearly off there
(0.002), because the outputs sit 0.29 V below vring, and bands 8 and 15 at slow and -40 C read
-0.022 and -0.011. The cell of band 3 at fast is still bistable at large signal, with dI/dV_d
negative inside +-0.6 V, and at slow and -40 C the least dI/dV_d is 76 uS, below the 100 uS that
the plan asks beside the ratio.

The sign-off run reads the histories at the band edges only. ``make ring-sweep CORNER=typ`` runs
the settle and history checks at every band and both window ends: it runs the ring bench at the
corner for its netlist, then ``benches/ring.py --sweep`` on two cores, with the time step of each
point taken from half its small-signal ring mode. At typ on 6fb89a9 (schematic) the sweep took
2003 s of CPU, and 21.8 minutes in all on two cores of the shared machine with the bench run
before it. The table gives the rest frequency, the spread over the four histories, the least
swing with the histories below 0.6 V, and the settle after the band-search step, from
``build/ring_sweep/typ/ring_sweep.txt``.

.. list-table::
   :header-rows: 1

   * - Band
     - rest, floor
     - spread, floor
     - least swing, floor
     - settle, floor
     - rest, ceiling
     - spread, ceiling
     - least swing, ceiling
     - settle, ceiling
   * - 0
     - 1179.1
     - 25.6%
     - 0.74 V
     - over 25 ns
     - 1381.7
     - 14.9%
     - 0.69 V
     - 20 ns
   * - 1
     - 1223.4
     - 32.3%
     - 0.71 V
     - over 25 ns
     - 1384.3
     - 23.4%
     - 0.68 V
     - 19 ns
   * - 2
     - 1292.7
     - 39.3%
     - 0.66 V
     - 21 ns
     - 1488.1
     - 31.2%
     - 0.63 V
     - 19 ns
   * - 3
     - 1353.7
     - 46.8%
     - 0.62 V
     - 20 ns
     - 1515.2
     - 41.8%
     - 0.58 V (wake)
     - 21 ns
   * - 4
     - 1425.7
     - 57.9%
     - 0.56 V (wake)
     - 18 ns
     - 1606.6
     - 54.3%
     - 0.50 V (wake)
     - over 25 ns
   * - 5
     - 1501.0
     - 69.5%
     - 0.49 V (wake)
     - 18 ns
     - 1661.1
     - 68.8%
     - 0.44 V (wake)
     - 21 ns
   * - 6
     - 1595.7
     - 86.7%
     - 0.39 V (wake)
     - 19 ns
     - 1793.2
     - 82.5%
     - 0.35 V (wake)
     - over 25 ns
   * - 7
     - 1682.1
     - 98.2%
     - 0.33 V (wake)
     - 18 ns
     - 1873.2
     - 92.3%
     - 0.30 V (wake)
     - over 25 ns
   * - 8
     - 1760.9
     - 106.5%
     - 0.28 V (wake)
     - 20 ns
     - 1931.2
     - 102.2%
     - 0.26 V (precharge, wake)
     - over 25 ns
   * - 9
     - 1858.1
     - 110.3%
     - 0.25 V (wake)
     - 18 ns
     - 2028.1
     - 105.1%
     - 0.23 V (precharge, wake)
     - over 25 ns
   * - 10
     - 1973.1
     - 112.0%
     - 0.23 V (precharge, wake)
     - over 25 ns
     - 2187.3
     - 104.0%
     - 0.21 V (precharge, wake)
     - over 25 ns
   * - 11
     - 2079.3
     - 110.9%
     - 0.21 V (precharge, wake)
     - 18 ns
     - 2294.3
     - 104.0%
     - 0.20 V (precharge, wake)
     - 21 ns
   * - 12
     - 2176.6
     - 109.6%
     - 0.20 V (precharge, wake)
     - over 25 ns
     - 2363.2
     - 104.3%
     - 0.18 V (precharge, wake)
     - over 25 ns
   * - 13
     - 2291.5
     - 108.5%
     - 0.19 V (precharge, wake)
     - 18 ns
     - 2483.9
     - 103.3%
     - 0.17 V (precharge, wake)
     - 19 ns
   * - 14
     - 2422.1
     - 106.8%
     - 0.18 V (precharge, wake)
     - over 25 ns
     - 2651.6
     - 100.8%
     - 0.17 V (precharge, wake)
     - over 25 ns
   * - 15
     - 2543.9
     - 106.1%
     - 0.17 V (precharge, wake)
     - 18 ns
     - 2779.5
     - 100.6%
     - 0.16 V (precharge, wake)
     - 19 ns

After the wake every band from 4 up, and band 3 at the ceiling, ends in a small-swing mode of 0.16
to 0.58 V at 2.2 to 7.6 GHz, and after the precharge from vss every band from 10 up, and bands 8
and 9 at the ceiling, ends in one of 0.28 to 0.58 V at 2.7 to 6.1 GHz. Bands 0 to 2, and band 3 at
the floor, keep 0.6 V after every history, but 30 ns after en the precharge and the wake still
read up to 22% and 56% above the rest frequency. The band-search step itself moves the frequency
by at most 1.5%, and where the ring settled it took 18 to 21 ns, while 13 of the 32 points were
still drifting 25 ns after the step. The same deck of band 8 at the floor with the kicks moved from
1 ns to 20 ns after each en rise, when vring is back, read the same small-swing mode after the
wake (4583 against 4594 MHz, 0.28 V, a hand run of the sweep's deck), so the kick's timing does
not set it. The growth row passes at every point although the closed ring holds these modes,
because the limiter loop follows one zero-phase branch from 50 mV up to full swing through the
break, and the small-swing state lies off that branch. A pass of ring_small_signal_growth is
therefore no proof against a small-swing state, and the histories are the check that found it.

Power-down and reset
~~~~~~~~~~~~~~~~~~~~

When ring_en is low, a level-shifted copy of en pulls the pass device's gate to avdd, vring is
pulled to vss, and vbp is tied to vring, so that the load gates follow it down. The same level
shifter drives an hv inverter whose output turns on an sg13_hv NMOS (10/0.45 um) from vctrl to
vss. It empties the 4 pF on vctrl within a few nanoseconds, before the tails have emptied vring,
and then holds vctrl near vss against the integrating capacitor. Without it the ring outputs
fell under active-resistor gates that were still at vctrl, because the pump's own discharge
switch takes a few hundred nanoseconds. The pull-down is off whenever ring_en is high, in standby
too. Its leakage into the filter has not been measured.

The tail reference and the vring reference stay biased in reset. The vring reference is taken
from its own copy of the V_be + 0.8 V string, because the ring bases pull the first string down
while vring is low. With both references charged, vring returns to 1.55 V within about 20 ns of
ring_en at typ (a part run of the reset deck), so vctrl can be precharged after the logic's
short hold.

The reset bench (``benches/reset.sp``) runs the bias block, the oscillator in band 15, the pump
at x1.4 and the filter as transistors. ring_en, vctrl_dis, vctrl_pre, pump_en and up come from
sources through 1 kOhm and kit inverters, on reference-cycle edges with 100 ps ramps, in the
order that the logic drives them:

.. list-table::
   :header-rows: 1

   * - Phase
     - Reference cycles
     - Lines high
   * - reset
     - 2
     - vctrl_dis
   * - RING
     - 8
     - ring_en, vctrl_dis
   * - precharge
     - 6
     - ring_en, vctrl_pre
   * - pump to the ceiling
     - 24
     - ring_en, pump_en, up
   * - reset
     - 10
     - vctrl_dis
   * - RING after the release
     - 6
     - ring_en, vctrl_dis

The logic holds RING for 16 cycles and precharges for at least 64, and the deck shortens both to
stay within its 30 minutes. The integrating capacitor starts at the pump ceiling (avdd - 0.25 V),
as when a reset from the top of the window is released at once, because from empty the pump
would need about a microsecond more to reach the ceiling. The pump's up current only builds up
about 150 ns after pump_en, so the pump phase is 24 cycles long. A kick of 200 uA for 100 ps into
one ring node 30 ns after each rise of ring_en starts the ring, and the time step is limited to
25 ps. A 17 ps limit takes half as many points again at typ and slow, but at fast ngspice
rejects about 17,700 of the 25 ps steps, so there the run costs 11% more CPU than with 17 ps
(side-by-side runs of both limits at fast on a78a46a). Every lv device of the ring cells, the
replica, the vctrl followers, the buffer's tail switch and the pins of the kit cells is compared
gate to drain and gate to source, and the deck prints the largest value in each phase and names
the device that gave the largest.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - typ
     - slow
     - fast
   * - largest lv gate voltage (reset_gate_stress, at most 1.65 V)
     - 1.610 V
     - 1.642 V
     - 1.747 V (missed)
   * - device and time of the largest
     - ring_bias xvf, vctrl to its drain, at the reset (625 ns)
     - cell 3 xra, vraised to n3, 3.3 ns after the reset (628 ns)
     - ring_bias xvf, vctrl to its drain, at the reset (625 ns)
   * - start-up, precharge
     - 1.369 V, 1.345 V
     - 1.405 V, 1.462 V
     - 1.323 V, 1.382 V
   * - window, reset, RING after the release
     - 1.610 V, 1.610 V, 1.388 V
     - 1.492 V, 1.642 V, 1.412 V
     - 1.747 V, 1.747 V, 1.430 V
   * - highest vctrl
     - 2.431 V
     - 2.315 V
     - 2.539 V
   * - vring before the precharge, ring swing at p1
     - 1.555 V, 0.739 V
     - 1.596 V, 0.935 V
     - 1.498 V, 0.302 V
   * - vring and vctrl at the end of the reset
     - 0.3 mV, 26 mV
     - 17 mV, 34 mV
     - 0.0 mV, 19 mV

The figures come from the schematic with estimated wire loads, run by ``signoff sim
signoff/lindrel.toml reset --corner CORNER -j 1`` on a78a46a, with the 25 ps step. The runs with
the former 17 ps step read the largest voltage 0.03 mV lower at typ, 0.12 mV lower at slow (cell
1 xra, vraised to p1) and 0.24 mV higher at fast, and every phase within 0.5 mV at typ and slow
and within 1.7 mV at fast. At fast the ring swung only 0.30 V with vctrl at vss, and the pump held on
drives vctrl to 2.54 V, so the window itself reads 1.747 V on the vctrl follower, just before the
reset, and the row is missed there. At typ the pump held on drives vctrl to 2.43 V, above the
2.25 V ceiling of the window, and the largest voltage is then the vctrl follower's gate against
its drain, which xvk holds near 0.8 V. The reset adds nothing above that, because the pull-down
takes vctrl away before the ring outputs fall. At slow the reset reads 1.642 V, 8 mV under the
limit, from the vraised active resistor of a ring cell, because vraised lags the ring outputs
for a few nanoseconds as vring falls.

Because the integrating capacitor starts charged, the discharge switch holds vctrl somewhat above
vss in the first RING phase, and the RING phase after the release is too short for vring and vbp
to settle. The first full run of the deck, with an empty filter, 16 cycles of RING and the ring
settled for 70 cycles after the release (typ, before the pull-down on vctrl), read 1.528 V in
RING and 1.536 V after the release, an active resistor on vctrl against a ring output at vring.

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

Characterisation
----------------

The model takes its parameters from ``model/characterise.py``, which simulates every block at
one corner, or one mismatch sample, and writes them as one JSON file. It runs inside a signoff
command bench (``python3 model/characterise.py OUT.json``), includes the header and netlist that
signoff gives for that corner, and works in ``$SIGNOFF_DIR/charac``. Each block has one plain
ngspice deck, ``benches/charac_BLOCK.sp``, whose parameters are ``.param`` lines, so the filled
deck in the run folder can be rerun by hand. Every block is driven through a source impedance
with real edges and loaded by its next stage or by that stage's input gates. A simulation that
fails, or a figure that cannot be measured, stops the script with a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Measurement
   * - ``vco.bands``
     - All 16 bands in one transient, the bias block feeding the ring and 60 fF loading each
       output. Each band starts at ``window_high_v`` and settles there for 21 ns (32 ns for
       band 0, which starts from a ring at rest), then steps down five levels to
       ``window_low_v``, 3.5 ns a level and 6.5 ns at the floor, where the raised copy of vctrl
       moves most. The frequency comes from the rising edges of the last 2 ns of each level,
       with no drift removed. ``swing_min_v`` is the least peak-to-peak swing of ring node
       ``p1``. Every level is kept under ``points`` with its mode: full swing (at least 0.6 V on
       ``p1``), small swing, or stopped (fewer than two rising edges, frequency null). The curve
       in ``vctrl_v`` and ``freq_hz`` holds the band's longest stretch of full-swing levels, and
       a band with fewer than two has ``usable`` false and empty lists, which the model runs as a
       stopped ring. The top level's move over the 2 ns before its reading is printed as
       ``charac_vco_settle_pct``, the largest over the bands.
   * - ``window_low_v``, ``window_high_v``
     - The replica's low level plus the threshold of an lv NMOS at 10 uA, and avdd - 0.25 V.
   * - ``precharge_v``
     - The pump's precharge divider into the loop filter, pump tri-stated.
   * - ``push_avdd_hz_per_v``, ``push_vcore_hz_per_v``
     - Band 8 at the window centre, four runs with one rail 25 mV low or high, each from its own
       operating point, compared over the same window (11.8 to 16 ns). The bias block sees the
       rail too, so the figure is the static pushing.
   * - ``divider.latency_s``
     - 1736.6 MHz as a sine between the vco_buffer's own high and low levels through 640 Ohm,
       ratio 24, the DTC as load. The rails ramp up from zero, and the divider's rail then steps
       25 mV up and down between output edges. The nominal rail lasts two output cycles, and each
       output edge after 34 ns is traced back through the retiming clock, cell 2 and cell 1 to
       the rising oscillator edge that launched it, so the figure does not depend on the ratio.
       The edges at each rail give the latency and its pushing.
   * - ``dtc.delay_s``
     - One rising edge from rest at each code, ``in`` to ``out`` at half vcore, the clock from a
       kit buffer, 20 fF and a kit inverter as load. The pushing moves the DTC's rail alone, at
       code 128.
   * - ``ref_buffer``
     - A 64 MHz CMOS reference through 50 Ohm, ``ref`` to ``out``, the pushing on its rail alone.
   * - ``pfd.reset_width_s``
     - The mean width of up and dn at zero skew, loaded by the pump's input gates.
   * - ``pfd.sampler_offset_s``, ``trim_step_s``, ``trim_zero_code``
     - The skew of the DTC edge after the reference at which the sampler's output changes,
       found by bisection at trim codes 128 (to 1.6 ps), 0 and 255 (to 6 ps, each on its side
       of code 128). The decision skew at code c is
       ``sampler_offset_s - (c - trim_zero_code) * trim_step_s``, with ``trim_zero_code`` = 128.
   * - ``cp.up_a``, ``cp.dn_a``
     - The PFD, released, drives one pump into the loop filter, the reference and DTC edges
       each through 100 Ohm and a kit buffer. Scales 0 and 3 run at three vctrl levels (window
       foot, centre and top), which the filter holds from its ``.ic`` within millivolts. The DTC
       period is one skew step longer than the reference, so the skew grows by a step every
       cycle. A run settles for two cycles and then integrates the net charge of three reference
       cycles, at -80, 0 and +80 ps in the first run. Where these hold no sign change, the zero
       is extrapolated and a run of +-30 ps is centred there, up to three times and never beyond
       500 ps. The pair that brackets the zero gives the zero-charge skew and the slope there,
       or the parabola through the three charges where a run lies clear of zero skew. The
       currents are then fitted to the model's tri-state PFD (see below). The pump current is
       linear in the scale code, so scales 1 and 2 are taken on the line between scales 0 and 3
       at each level. Against searched values this reads within 0.5% at the foot and centre,
       and up to 2.2% low at the top at typ and 5.1% low at slow, where the up cascode nears
       the pump ceiling (model bench, typ and slow, signoff sim on 41ecfda, every scale
       searched).
   * - ``cp.leak_standby_a``
     - Operating point of a pump with en low at the window centre, positive into the filter.
   * - ``lpf``
     - The admittance of the filter from 1 kHz to 100 MHz, fitted with R in series with C1,
       beside C2 (fit error 0.02% at typ, 2% allowed). The netlist is checked to hold one rppd
       and two cap_cmim.

Pump fit
~~~~~~~~

The model's PFD is tri-state. Up rises with the reference, dn with the DTC edge, and both clear
one reset width ``w`` after the later edge. With the skew ``s`` taken as the DTC edge minus the
reference edge, the model's net charge a cycle is ``up (w + s) - dn w`` for a late DTC edge and
``up w - dn (w - s)`` for an early one. Its slope is therefore ``up_a`` on the late side and
``dn_a`` on the early side. The fit keeps the measured slope on the side that holds the measured
zero-charge skew ``s0``, because the locked loop works there, and sets the other current so that
the model's charge is zero at ``s0``.

.. list-table::
   :header-rows: 1

   * - Measured zero
     - ``dn_a``
     - ``up_a``
   * - ``s0 <= 0``
     - early slope
     - ``dn_a (1 - s0 / w)``
   * - ``s0 > 0``
     - ``up_a (1 + s0 / w)``
     - late slope

Two currents cannot match three measured figures, so the model's slope on the far side is the
fitted current, which is compared with the measured slope in the results below.

Results
~~~~~~~

From the charac bench (``signoff sim signoff/lindrel.toml charac --corner CORNER``) on commit
1680f17 with the revised oscillator, schematic netlists with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - band 0 at the window foot, band 15 at the top
     - 1184, 2828 MHz
     - 1134, 2233 MHz
     - 1337, 6816 MHz
   * - band 8 at the window centre
     - 1860 MHz
     - 1558 MHz
     - 2777 MHz
   * - least ring swing, largest drift inside a band
     - 0.71 V, 4.0%
     - 0.81 V, 6.0%
     - 0.38 V, 73.4%
   * - oscillator pushing by avdd
     - -767 MHz/V
     - -383 MHz/V
     - -2907 MHz/V
   * - divider latency, its vcore pushing
     - 1133 ps, -856 ps/V
     - 1438 ps, -1241 ps/V
     - 928 ps, -567 ps/V
   * - DTC span, code 0 to 255, its vcore pushing at code 128
     - 1005 ps, 57 ps/V
     - 1296 ps, 82 ps/V
     - 767 ps, 42 ps/V
   * - reference buffer delay, its vcore pushing
     - 2055 ps, 64 ps/V
     - 2682 ps, 88 ps/V
     - 1592 ps, 41 ps/V
   * - PFD reset width
     - 853 ps
     - 1189 ps
     - 617 ps
   * - sampler offset at code 128, trim step
     - -0.8 ps, 1.15 ps
     - -10.2 ps, 1.91 ps
     - 3.9 ps, 0.76 ps
   * - loop filter R, C1, C2
     - 8.41 kOhm, 75.2 pF, 4.04 pF
     - 9.34 kOhm, 82.7 pF, 4.44 pF
     - 7.50 kOhm, 67.7 pF, 3.64 pF
   * - CPU time of the whole characterisation
     - 469 s
     - 507 s
     - 550 s

The tuning figures in the table came from a run that removed a drift from each band. With each
band read after its settle at the window top and no drift removed (model bench, typ, ``signoff
sim`` on add1035 with no mismatch samples), the bands span 1205 to 2853 MHz, band 8 reads
1902 MHz at the window centre, the least swing is 0.68 V, every point runs at full swing, and the
top levels still move by up to 0.34% over the 2 ns before their reading, as the raised copy of
vctrl climbs back after each band's jump to the top and the reference filters return from the
run's start (see the vco bench above). The tuning run took 225 s of CPU there, and the whole
characterisation 385 s.

At slow the divider's pushed edges disagree with its nominal edge, which comes first after the power-up ramp and had not settled
(1438 ps nominal against 1355 ps at +25 mV and 1417 ps at -25 mV), so the slow divider figures
are not trusted yet. At fast bands 12 to 15 run at 6.4 to 6.8 GHz with 0.40 to 0.46 V of swing across the whole
window, a small-swing mode of the ring rather than its full-swing oscillation, which is also
why the drift inside a band read 73% there.

The pump figures come from the PFD driving the pump into the filter, after merging the final
PFD (early from Q_N) and the repaired pump, at commit a0f75b6 on schematic netlists with
estimated wire loads. The typ run is the characterisation inside the model bench
(``signoff sim signoff/lindrel.toml model --corner typ --samples 0``), the slow run the charac
bench. Each cell gives the window foot, centre and top.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - zero-charge skew, scale 0 (x0.7)
     - -33.8, -21.6, +19.8 ps
     - -42.1, -25.8, +58.4 ps
   * - zero-charge skew, scale 1 (x0.93)
     - -38.2, -26.4, +33.2 ps
     - -37.3, -23.3, beyond +80 ps
   * - zero-charge skew, scale 3 (x1.4)
     - -32.2, -21.4, +74.4 ps
     - -29.5, -16.7, beyond +80 ps
   * - measured slope early and late, scale 0, centre
     - 49, 84 uA
     - 53, 76 uA
   * - measured slope early and late, scale 1, centre
     - 102, 111 uA
     - 96, 101 uA
   * - measured slope early and late, scale 3, centre
     - 163, 160 uA
     - 149, 149 uA
   * - fitted ``up_a``, ``dn_a``, scale 1, centre
     - 104.9, 101.8 uA
     - not written
   * - CPU time of the pump sweep
     - 479 s
     - 498 s

At the window centre the zero-charge skew agrees with the static offset of the pfd_cp bench
(-24 to -27 ps). At the window top the up current falls as its cascode nears the pump ceiling,
so the zero moves late, and at slow it lies beyond the +80 ps end of the sweep for scales 1 to 3,
which stops the script there. At scale 0 the charge rises by only 9 uA times 40 ps from -80 to
-40 ps against about 85 uA times 40 ps in the later steps, so its line over the early side reads
about half the slope near zero. The fast corner has not been run with this sweep. In the same
typ run the sampler reads 1 when the DTC edge comes before the reference, the sense that
lindrel_ctrl expects.

Known limits of this revision
-----------------------------

- At fast the ring's swing falls to 0.58 V near the top of the window in bands 13 to 15, and
  the gain spread where channels lock is 2.26 (2.47 at slow).
- At slow band 15 tops out at 1990 MHz on the schematic, short of the 20% margin for extraction.
- The reset bench prints no figure yet (see Power-down and reset).
- The PFD pulses are 0.85 ns (typ) to 1.19 ns (slow) wide at zero phase error, because the
  pump's level shifters need that long, and the pump switches stay on for up to 1.67 ns (slow),
  11% of each cycle.
- The pump's up/dn mismatch exceeds 6% near the top of the fine-tune window (above about
  2.05 V at slow), where the up cascode runs out of headroom (9.6% at slow and x1.4).
- The model is not yet compared with the transistor loop (row model_agreement).
- In the ten-cycle runs the transistor ring runs 1.23% (typ) and 2.03% (slow) above the
  settling run's curve and is still settling, so the error passes zero and ends at -681 ps and
  -1974 ps (lock_step_decay missed). The loop bench stops the fast corner at its band choice, so
  that corner gives no loop figure (loop bench, clean-clone run on bf76bd2, schematic).
- The model's characterisation stops at fast at the pump deck's operating point, and in
  mismatch sample 5 at the tuning deck's operating point. At slow it finishes, but its tuning
  run reads a gap between bands 13 and 14 that the two bands do not show when read alone, so
  130 channels find no lock in the model (model bench, clean-clone run on bf76bd2).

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
     - up and dn currents against vctrl for each scale, the up current falling as 1 - x^2 to
       zero at avdd over the span x above the table and the dn current alike towards vss,
       leakage when tri-stated, precharge divider (3.6 kOhm to precharge_v) and discharge
       switch (3 kOhm), read off the cp netlist
   * - model_filter
     - lpf
     - R, C1 and C2, exact solution for each interval
   * - lindrel_model
     - top
     - 64 MHz reference source, the blocks and lindrel_ctrl

The parameters of a corner are the JSON file that ``model/characterise.py`` writes from block
simulations at that corner. ``model/model_harness.py`` checks it and writes the flat file that
the model loads with ``+params=FILE``. A missing key, a list of the wrong length, a value that
is not a finite number and an unknown record in the flat file stop the run. The stand-in file
``tests/cases/model_params_standin.json``, typed from this datasheet and the architecture by
its generator script, serves the model's tests and the logic bench, never a row.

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

Results
~~~~~~~

Figures from the model bench in the clean-clone run of ``.ci/run`` on 9c0d242, each corner on
its own characterisation of the schematic netlists, whose tuning run reads each band after it
settles at the window top. No block is drawn, so none comes from an extracted layout. Counts are
over the 208 channels or the three probe channels. At fast the characterisation stops, because
no band of its tuning run keeps full swing at two vctrl points, so the model does not run there.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - typ
     - slow
     - fast
   * - worst fractional spur (spur, at most -35 dBc)
     - -39.3 dBc at 865.0 MHz
     - -37.1 dBc at 865.0 MHz
     - no figure
   * - least closed-loop bandwidth (bw_low, at least 1.0 MHz)
     - 1.69 MHz
     - 1.33 MHz
     - no figure
   * - greatest closed-loop bandwidth (bw_high, at most 4.0 MHz)
     - 2.61 MHz
     - 3.93 MHz
     - no figure
   * - greatest peaking (peaking, at most 2.5 dB)
     - 1.52 dB
     - 1.59 dB
     - no figure
   * - ripple on avdd (ripple_avdd, at most 30 ps)
     - 493 ps
     - 72 ps
     - no figure
   * - ripple on vcore (ripple_vcore, at most 30 ps)
     - 18.0 ps
     - 27.0 ps
     - no figure
   * - relock after 1 ms of standby (relock, at most 5 us)
     - 4.84 us
     - 7.45 us
     - no figure
   * - cold start (cold_start, stretch, at most 40 us)
     - 30.7 us
     - 32.2 us
     - no figure
   * - channels without lock (model_channels_locked, at most 0)
     - 0
     - 0
     - no figure
   * - CPU for one channel (model_cpu, at most 2 s)
     - 0.045 s
     - 0.051 s
     - no figure
   * - characterisation CPU
     - 423 s
     - 441 s
     - stops in the tuning run

With mismatch at typ (spur_mismatch, five samples, at most -35 dBc) samples 1 to 4 read
-28.9 dBc at 926.8 MHz, -29.8 dBc at 865.0 MHz, -36.7 dBc at 865.0 MHz and -39.3 dBc at
917.4 MHz, and sample 5 stops at its tuning deck's operating point. In samples 1 and 2 band
search picks the largest pump scale on most channels, and LMS settles at a wrong gain on
channels 2.0 to 2.8 MHz from an integer ratio.

With the stand-in parameters, which follow the plan, the same logic and model give the
figures below (model bench at typ, stand-in parameters, not characterised). They show the
model and the logic working together, and count for no row.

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
