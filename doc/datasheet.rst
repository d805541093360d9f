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

In this revision the band, channel, DTC gain, sampler trim and pump scale enter the logic as
presets. The register bus, standby and lock ports come with the register block and sequencer.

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
     - 76 uA vcore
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

Loop verification
-----------------

The transistor loop cannot be settled within the time the specification allows for a corner.
One time step of the whole loop on transistors costs 33.5 ms of CPU (measured in the
transistor run below, trap, at most Tvco/50 a step), so 4 us would take about 3.2 hours a
corner against 30 minutes. The loop is therefore judged in two runs, as the specification
provides, both made by the loop bench at the corner:

Settling run
   The oscillator and the divider are behavioural. The oscillator follows the tuning curve that
   the bench measures on transistors at that corner (the chosen band at five vctrl values), and
   the divider counts its edges with the modulus from the logic, reading it late in each cycle as
   the transistor chain does, with a 2 ns latency. Bias, DTC, reference buffer, PFD, sampler,
   pump and filter are transistors, and the logic runs through d_cosim from preset codes, with
   its outputs entering the blocks through kit inverters. The reference starts 1 ns ahead of
   the DTC edge and the run lasts 3 us. Frequency error, phase error and the reference spur are
   taken from it over the last 64 reference cycles.

Transistor run
   Every analog block is transistors and the logic acts through d_cosim, started from the
   codes and vctrl of the settling run. Over ten reference cycles it counts the oscillator edges
   between divider edges against the ratio the logic set, and checks that each reference
   cycle's phase error moves vctrl in the correcting direction. Active power is taken from its
   last four cycles.

Loop figures at typ, 1736.6 MHz (N = 27 + 2254438/2^24), from the loop bench in the
clean-clone runs of ``.ci/run`` on commits c750e14 and 90c30a2, which gave the same typ figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - band, vctrl, fine-tune gain at vctrl
     - 8, 1.899 V, 340 MHz/V
     - tuning runs on transistors
   * - pump scale, DTC LSB, DTC gain
     - x0.7, 3.94 ps, 146.0 codes a period
     - tuning runs on transistors
   * - frequency error, last 64 reference cycles
     - 4.19 ppm (row lock_typ, at most 5)
     - settling run
   * - rms phase error at the PFD, last 64 cycles
     - 3.09 ps (row lock_typ_phase, at most 10)
     - settling run
   * - mean phase offset at the PFD
     - -40.5 ps (DTC edge ahead)
     - settling run
   * - reference spur (stretch row, at most -45 dBc)
     - -52.8 dBc, from vctrl's 64 MHz component through the measured gain
     - settling run
   * - settling run cost
     - 61,755 steps in 1309 s of CPU
     - settling run
   * - cycles counted right
     - 10 of 11 (the second cycle after start counted 26 for 27)
     - transistor run
   * - active power, both rails
     - 18.4 mW (row power_active, at most 28)
     - transistor run, last four cycles
   * - transistor run cost
     - 16,671 steps at 33.5 ms a step
     - transistor run

The power figure holds every analog block and the kit drivers of the logic, but not the logic
itself, which runs in d_cosim. The plan budgets 1.0 mA of vcore for it.

In the settling run the PFD's flip-flops leave the operating point with up asserted, so vctrl
is pumped to 2.17 V before the first reference edge. The loop therefore recovers from a
2.4 ns excursion rather than from the 1 ns step alone. The phase error settles within about
1 us, and a slow drift of the static offset over the window is what the frequency error reads.

The transistor run does not yet show the correction sign. Its reference is placed from the
settling run's first DTC edge, so it starts 7.9 ns from lock on the transistor divider. The
pump then lowers vctrl while the DTC edge leads, which is the correcting direction, but the
bench's correction figure pairs each reference edge with the nearest DTC edge and reads 6 of 9
cycles as wrong. Both points stand in the pending list.

.. image:: lock_transient.png

Tuning curves
-------------

.. image:: tuning_curves.png

The curves come from the vco bench at typ (schematic), three points a band: the low end,
centre and top of the fine-tune window. In bands 0 to 5 the top point is a small-swing mode of
the ring, not its 0.8 V oscillation, and the bench flags it (curve_ok = 0, swing_min_v 0.21 V).
The fixed active resistor cancels the latch at a lower vctrl in the low bands than in the high
ones. The loop at typ runs in band 8, whose curve is continuous.

Known limits of this revision
-----------------------------

- The ring leaves its swing in the low bands near the top of the window at every corner.
- A reset from lock stresses the active-resistor gates to 1.72 V at typ (limit 1.65 V), with
  vctrl at the pump ceiling. vring does not fall when ring_en drops.
- The PFD pulses are 0.58 to 1.12 ns wide at zero phase error, because the pump's level
  shifters need that long, and the pump is on for 5 to 7% of each cycle.
- The loop is closed at typ only. Slow and fast, the model, the noise budget, standby, the
  register block, sequencer, band search and lock detection, and the layout are not built.
