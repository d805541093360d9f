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
- The PFD pulses are 0.85 ns (typ) to 1.19 ns (slow) wide at zero phase error, because the
  pump's level shifters need that long, and the pump switches stay on for up to 1.67 ns (slow),
  11% of each cycle.
- The pump's up/dn mismatch exceeds 6% near the top of the fine-tune window (above about
  2.05 V at slow), where the up cascode runs out of headroom (9.6% at slow and x1.4).
- The loop is closed at typ only. Slow and fast, the model, the noise budget, standby, the
  register block, sequencer, band search and lock detection, and the layout are not built.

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
(iup_ua_scaleK_J, idn_ua_scaleK_J at vctrl_v_J), which the model reads as its pump curves, and
its standby leakage (leak_na). The pfd bench prints the reset width (min_pulse_ps), the signed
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
