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
       output. Each band climbs seven vctrl levels from ``window_low_v`` to ``window_high_v``,
       2.3 ns a level after 6 ns at the foot, and returns to the foot for 2.6 ns. The frequency
       comes from the rising edges of the last 2.1 ns of each level. The return shows how far
       the ring's own bias drifted inside the band, and that drift, taken as linear in time, is
       removed from every level. ``swing_min_v`` is the least peak-to-peak swing of ring node
       ``p1``.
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
       25 mV up and down between output edges. Each output edge after 20 ns is traced back
       through the retiming clock, cell 2 and cell 1 to the rising oscillator edge that launched
       it, so the figure does not depend on the ratio. The edges at each rail give the latency
       and its pushing.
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
       found by bisection at trim codes 128 (to 1.6 ps), 0 and 255 (to 6 ps). The decision skew
       at code c is ``sampler_offset_s - (c - trim_zero_code) * trim_step_s``, with
       ``trim_zero_code`` = 128.
   * - ``cp.up_a``, ``cp.dn_a``
     - Four pumps, one a scale, with vctrl held at five levels across the window. At each level
       up and dn are pulsed twice, 100 ps apart in width around the PFD's reset width, and the
       current is the slope of the delivered charge against pulse width. That slope is the
       pump's gain in the locked loop, where both pulses are near the reset width.
   * - ``cp.leak_standby_a``
     - Operating point of a pump with en low at the window centre, positive into the filter.
   * - ``lpf``
     - The admittance of the filter from 1 kHz to 100 MHz, fitted with R in series with C1,
       beside C2 (fit error 0.02% at typ, 2% allowed). The netlist is checked to hold one rppd
       and two cap_cmim.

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
   * - pump slope at scale 1, window centre, up and dn
     - 212 uA, 464 uA
     - 1143 uA, 2199 uA
     - 155 uA, 177 uA
   * - loop filter R, C1, C2
     - 8.41 kOhm, 75.2 pF, 4.04 pF
     - 9.34 kOhm, 82.7 pF, 4.44 pF
     - 7.50 kOhm, 67.7 pF, 3.64 pF
   * - CPU time of the whole characterisation
     - 469 s
     - 507 s
     - 550 s

At typ the pump's slope at the reset width is two to six times the nominal current of its scale,
because a pulse of 0.85 ns barely outlasts the level shifters, so each extra picosecond of width
still adds more switch-on time. The sampler's output is 1 when the DTC edge comes after the
reference, which is the opposite of the sense that lindrel_ctrl expects. The ring's cascode bias
settles over tens of nanoseconds after a band change, so the absolute frequencies carry a few
percent of error: band 8 at the window centre reads 1860 MHz in the tuning run and 1818 MHz
16 ns after its own operating point, still rising (typ). At slow the divider's pushed edges
disagree with its nominal edge, which comes first after the power-up ramp and had not settled
(1438 ps nominal against 1355 ps at +25 mV and 1417 ps at -25 mV), so the slow divider figures
are not trusted yet. At slow the reset width of 1.19 ns lies where the pump's level shifters
are still turning on, and the pump's slope reaches 1143 uA (up) and 2199 uA (dn) at scale 1.
At fast bands 12 to 15 run at 6.4 to 6.8 GHz with 0.40 to 0.46 V of swing across the whole
window, a small-swing mode of the ring rather than its full-swing oscillation, which is also
why the drift inside a band reads 73% there.

Known limits of this revision
-----------------------------

- The ring leaves its swing in the low bands near the top of the window at every corner.
- A reset from lock stresses the active-resistor gates to 1.72 V at typ (limit 1.65 V), with
  vctrl at the pump ceiling. vring does not fall when ring_en drops.
- The PFD pulses are 0.58 to 1.12 ns wide at zero phase error, because the pump's level
  shifters need that long, and the pump is on for 5 to 7% of each cycle.
- The loop is closed at typ only. Slow and fast, the model, the noise budget, standby, the
  register block, sequencer, band search and lock detection, and the layout are not built.
