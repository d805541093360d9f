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

BLOCK_TABLE

Loop verification
-----------------

The transistor loop cannot be settled within the time the specification allows for a corner.
One time step of the whole loop on transistors costs COST_MS ms of CPU (measured in the
transistor run below, trap, at most Tvco/50 a step), so 4 us would take about COST_HOURS hours a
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

RESULTS_TABLE

.. image:: lock_transient.png

Tuning curves
-------------

.. image:: tuning_curves.png

TUNING_TEXT

Known limits of this revision
-----------------------------

LIMITS_TEXT
