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
level plus an lv NMOS threshold) to the pump ceiling (avdd - 0.25 V). Its figures below come from
the schematic with estimated wire loads, run by ``signoff sim signoff/lindrel.toml vco --corner
CORNER``. The fast column was run on commit 22b4968, before the vring reference moved to its own
string, and the typ and slow columns on the netlist of this revision. The gain spread counts the
segments that a channel can lock in, inside 1558 to 1856 MHz and within half a step of the band's centre.
The band reach is the least reach above or below a band's centre, less half the step to its
neighbours. Only points of at least 0.6 V swing count for the overlap and the reach, because the
ring tap reaches vco_buffer halved, and 0.6 V keeps its pair fully switched (4.6 V_T at 85 C)
with a margin of 2, so div2 and the divider's first CML cell get their full swing.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - typ
     - slow
     - fast
   * - band 0 at the window floor (osc_low, at most 1520 MHz)
     - 1189 MHz
     - 1073 MHz
     - 1333 MHz
   * - band 15 at the pump ceiling (osc_high, at least 1900 MHz)
     - 2572 MHz
     - 1990 MHz
     - 3587 MHz
   * - least overlap of neighbours (osc_overlap, at least 15 MHz)
     - 59.5 MHz
     - 32.2 MHz
     - 72.9 MHz
   * - least swing (vco_swing_min, at least 0.6 V)
     - 0.708 V
     - 0.720 V
     - 0.579 V, missed
   * - fine-tune gain where channels lock
     - 131 to 250 MHz/V
     - 102 to 252 MHz/V
     - 120 to 271 MHz/V
   * - gain spread (vco_gain_spread, at most 2)
     - 1.91
     - 2.47, missed
     - 2.26, missed
   * - band reach margin (vco_band_reach, at least 0)
     - 6.1 MHz
     - 11.7 MHz
     - -80 MHz, missed
   * - largest lv gate voltage, every band and point (vco_gate_stress, at most 1.65 V)
     - 1.52 V
     - 1.55 V
     - 1.51 V
   * - window, floor to ceiling
     - 1.36 to 2.25 V
     - 1.35 to 2.12 V
     - 1.38 to 2.38 V
   * - avdd current, band 8 at the window centre
     - 4.05 mA
     - 4.04 mA
     - 4.02 mA

The slow and cold crossing (ss, -40 C, 2.375 V and 1.14 V) was run as ``signoff sim
signoff/lindrel.toml vco --corner slow --at temp=-40``. The transient operating point failed to
converge at 6 of the first 19 band and vctrl points, with Newton reaching NaN in the replica and
string HBTs, and the run was stopped, so it gives no figures. Band 0 ran at every point, from
1336 MHz at the window floor (1.49 V) to 1421 MHz at the pump ceiling (2.125 V).

At slow the top of band 15 is 1990 MHz, which meets osc_high on the schematic but keeps only 5%
of the 20% above 1900 MHz that extraction is expected to take.

At fast the bands spread to 3.6 GHz, and in bands 13 to 15 the swing falls to 0.58 V near the
top of the window. Those points drop out of the reach of band 15, which is why the reach is
missed there. No channel locks in those bands.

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
     - 1669.2
     - 1718.9
     - 1770.4
     - 1822.0
     - 1851.9

.. image:: tuning_curves.png

Power-down and reset
~~~~~~~~~~~~~~~~~~~~

When ring_en is low, a level-shifted copy of en pulls the pass device's gate to avdd, vring is
pulled to vss in about 0.1 us, and vbp is tied to vring, so that the load gates follow it down.
The tail reference and the vring reference stay biased in reset. The vring reference is taken
from its own copy of the V_be + 0.8 V string, because the ring bases pull the first string down
while vring is low. With both references charged, vring returns to 1.55 V within about 20 ns of
ring_en at typ (a part run of the reset deck), so vctrl can be precharged after the logic's
short hold.

The reset bench (``benches/reset.sp``) runs the bias block, oscillator in band 15, pump and
filter as transistors, with ring_en, vctrl_dis, vctrl_pre, pump_en and up driven through kit
inverters in the sequence the logic drives them: ring_en rises, vctrl_dis is released three
reference cycles later together with the precharge, the pump then drives vctrl to its ceiling,
and ring_en, vctrl_dis and pump_en change together on one reference edge for the reset. It
prints the largest voltage from any lv gate of the ring to its source or drain in each phase.
In this revision the deck stops with a time step too small at the release of vctrl_dis, so it
prints no figure yet.

Known limits of this revision
-----------------------------

- At fast the ring's swing falls to 0.58 V near the top of the window in bands 13 to 15, and
  the gain spread where channels lock is 2.26 (2.47 at slow).
- At slow band 15 tops out at 1990 MHz on the schematic, short of the 20% margin for extraction.
- The reset bench prints no figure yet (see Power-down and reset).
- The PFD pulses are 0.58 to 1.12 ns wide at zero phase error, because the pump's level
  shifters need that long, and the pump is on for 5 to 7% of each cycle.
- The loop is closed at typ only. Slow and fast, the model, the noise budget, standby, the
  register block, sequencer, band search and lock detection, and the layout are not built.
