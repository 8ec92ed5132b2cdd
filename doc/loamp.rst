LO amplifier
============

The LO amplifier (dayring_loamp) sits between one output of the polyphase
filter (dayring_ppf) and the LO pin of one macro in the I/Q down-converter,
one amplifier a phase. The filter leaves 0.13 to 0.15 V peak at each output,
and the macro's LO buffer needed about 0.44 V peak at its pin to switch at
slow_cold in band #3 on netlists whose fingers were merged with ng. With
every finger's capacitance the down-converter fails in band #3 at slow_hot
and slow_cold behind the amplifier (document I/Q down-converter). The amplifier restores that swing and drives
the macro's 216 fF input cmim, which together with the input stage behind it
and 17.7 fF of route looks like about 32 fF at 4.488 GHz.

Design
------

The amplifier has two gain stages. Each stage is an nMOS with a pMOS load
whose gate rests at VSS while EN is high, so both devices conduct well above
threshold at every corner, and both gates take the LO. A plain self-biased
inverter was tried first and gave a gain of 0.73 at slow_cold, because its two
devices share the 1.08 V supply and sit under threshold there
(``doc/failures/loamp_inverter_slow_cold.rst``).

Stage 1 takes the LO through C1 onto the nMOS gate (G1) and through C1P onto
the pMOS gate (GP1). RF1 from N1 to G1 self-biases the nMOS, so N1 rests at
the VGS at which the nMOS carries the pMOS's current (about 0.69 V at
slow_cold). RP1 holds GP1 at the inverted enable (ENB), which is 0 V when EN
is high, and at VDD when EN is low, which turns the pMOS off.

Stage 2 is DC-coupled. Its nMOS gate is N1 itself, and its devices equal
stage 1's, so it carries the same current and OUT rests near N1 with no loop
of its own. Its pMOS gate (GP2) takes N1's swing through C2P and is biased
from ENB through RP2, as in stage 1. The output stage's rest point follows
stage 1 over the corners, and any mismatch between the two stages moves OUT
by only the stage's low DC gain (about 5). The macro's pin is AC-coupled, so
OUT's DC level only sets where the swing clips.

While EN is low, ENB is high, both pMOS loads are off and MOFF holds OUT at
VSS, as the off switch of dayring_lobias does. No header is needed, since the
loads themselves are the switched devices.

Sizes
-----

.. list-table:: Devices of dayring_loamp
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - XC1, XC1P
     - cmim 12 x 12 um (about 216 fF), 8 x 8 um (about 96 fF)
     - keep about 0.8 of IN's swing on G1 and GP1 while loading the filter with about 50 fF
   * - XMN1, XMN2
     - sg13_lv_nmos 24 um, 12 fingers of 2 um
     - near 25 uA/um at slow_cold, well above threshold
   * - XMP1, XMP2
     - sg13_lv_pmos 7.5 um, 3 fingers of 2.5 um
     - sets each stage's current, about 0.6 mA at slow_cold and 1 mA at typ
   * - XRF1
     - rppd 0.5 x 24 um (about 12 kohm)
     - stage 1's self-bias; the loop crosses unity at 170 to 250 MHz
   * - XRP1, XRP2
     - rppd 0.5 x 12 um (about 6 kohm)
     - pMOS gate bias from ENB, corner of about 0.3 GHz with C1P and C2P
   * - XC2P
     - cmim 7 x 7 um (about 74 fF)
     - couples N1 onto GP2
   * - XMENP, XMENN
     - 1 um and 0.5 um
     - enable inversion; ENB carries no LO current
   * - XMOFF
     - sg13_lv_nmos 0.5 um
     - holds OUT low while EN is low

Stage 1 is as wide as stage 2, because N1 carries stage 2's nMOS gate with
its Miller capacitance. The first drawn cut had a stage 1 of 16 um and 5 um,
which gave 0.470 V at slow_hot as a schematic and 0.426 V drawn, mostly
because of N1's wiring. With estimates of that wiring on the schematic, a
wider stage 1 raised the swing and a wider stage 2 lowered it. Stage 1's input capacitance
is 50 fF at slow_cold and 53 fF at typ at 4.488 GHz, with about 1.3 kohm in
parallel (a small-signal run of the schematic in the testbench's load, not
kept as a testbench), and the drawn IN adds 2.5 fF to VSS. That is inside the
30 to 80 fF for which the filter was planned.

Results
-------

``tb/loamp.sp`` drives the filter (schematic) from two 50 ohm sources in
antiphase at 0.447 V EMF each. All four amplifiers are in place, each with
its own supply source, and each drives one macro LO input (dayring_lobias
with FB on OUT, the chain and one ring gate net of the core, schematics) and
17.7 fF of route to the macro pin (cw_amp_route, from the drawn
down-converter's own wiring). After 6.5 ns it
measures over 8 LO periods the I+ amplifier's input and output amplitudes,
the duty of the ring gate at VDD/2 and the I+ amplifier's mean supply
current. The row loamp_swing in ``signoff/dayring_loamp.toml`` holds the
swing at the macro's pin to at least 0.44 V at 4.488 GHz at every corner.

.. list-table:: Extracted amplifier with the drawn route of 17.7 fF, commit 30837e3 (``signoff sim signoff/dayring_loamp.toml loamp --corner typ,slow_hot,slow_cold,fast_cold --at flo=3.432e9,3.96e9,4.488e9``)
   :header-rows: 1

   * - Band
     - Corner
     - Amplifier input (V peak)
     - LO pin (V peak)
     - Gain
     - Ring-gate duty (%)
     - Supply (mA)
   * - #1, 3.432 GHz
     - typ
     - 0.125
     - 0.574
     - 4.59
     - 49.2
     - 1.94
   * - #1
     - slow_hot
     - 0.128
     - 0.500
     - 3.91
     - 49.3
     - 1.16
   * - #1
     - slow_cold
     - 0.127
     - 0.520
     - 4.10
     - 49.4
     - 1.14
   * - #1
     - fast_cold
     - 0.121
     - 0.632
     - 5.22
     - 48.9
     - 3.29
   * - #2, 3.960 GHz
     - typ
     - 0.120
     - 0.560
     - 4.66
     - 49.5
     - 2.02
   * - #2
     - slow_hot
     - 0.123
     - 0.476
     - 3.87
     - 48.5
     - 1.21
   * - #2
     - slow_cold
     - 0.122
     - 0.504
     - 4.13
     - 48.7
     - 1.20
   * - #2
     - fast_cold
     - 0.117
     - 0.625
     - 5.35
     - 49.1
     - 3.40
   * - #3, 4.488 GHz
     - typ
     - 0.116
     - 0.541
     - 4.66
     - 49.8
     - 2.10
   * - #3
     - slow_hot
     - 0.119
     - 0.452
     - 3.79
     - 43.9
     - 1.26
   * - #3
     - slow_cold
     - 0.118
     - 0.486
     - 4.11
     - 44.3
     - 1.25
   * - #3
     - fast_cold
     - 0.113
     - 0.615
     - 5.43
     - 49.3
     - 3.50

The worst swing is 0.452 V at slow_hot in band #3, 2.8 % over the row's
limit. With the route estimate of 10 fF that stood before the down-converter
was drawn it was 0.461 V (commit 15ff3e2).

The ring-gate duty of 43.9 to 44.3 % at the slow corners in band #3 is
outside the 50 plus or minus 3 % that the down-converter's duty rows ask for.
It comes from the macro's buffer as a schematic rather than from the swing:
the chain testbench ``tb/lochain.sp``, run at slow_cold with its LO and period
set to 4.488 GHz and its own 50 ohm drive of the schematic input stage, gives
45.3 % as well. The duty rows of the down-converter run on the extracted
leaves with every finger's capacitance, where band #3 fails at both slow
corners: the ring gates stay low at slow_hot and reach 59.2 % at slow_cold
in the CI run of commit 947be87 (document I/Q down-converter).

The supply current is about 2 mA at typ (2.5 mW) and 3.5 mA at fast_cold
(4.6 mW), against the 1 mW an amplifier of the power estimate. The slow
corners set it. The pMOS loads must carry about 0.6 mA a stage at slow_cold
to hold the nMOS near 25 uA/um, and their full VGS at fast_cold, where the
load is a 1.32 V gate drive, gives about three times that. Four amplifiers
take about 10 mW at typ.

Self-bias loop
--------------

Only stage 1 has a loop (N1 through RF1 to G1). ``tb/loamp_loop.sp`` opens it
between N1 and RF1 in a copy of the schematic, combining voltage and current
injection as ``tb/loop.sp`` does, with the filter in place, the other three
amplifiers and one macro LO input on the opened amplifier. No row uses it.

.. list-table:: Stage 1 loop, schematic, commit 7dca829 (``signoff sim signoff/dayring_loamp.toml loamp_loop --schematic``; the cell and the testbench are unchanged in 15ff3e2)
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity gain
     - Loop gain at 1 MHz
   * - typ
     - 100.3 deg
     - 208.7 MHz
     - 15.3 dB
   * - slow_hot
     - 100.2 deg
     - 166.6 MHz
     - 15.2 dB
   * - slow_cold
     - 99.8 deg
     - 179.1 MHz
     - 15.6 dB
   * - fast_cold
     - 100.6 deg
     - 254.1 MHz
     - 15.2 dB

The copy in the testbench must follow every change of the cell. The loop of
the extracted cell was not checked, because the loop closes inside it.

Layout
------

``layout/dayring_loamp.tcl`` draws the cell from the kit's Magic generators,
and ``make layout`` writes ``build/layout/dayring_loamp.gds`` with the
EXTBlock that Magic leaves off the rppd. The cell is 46 um wide and 30 um
tall (1380 um2), with the VSS rail along the bottom and the VDD rail along
the top, both 1.2 um of Metal1 over the full width.

C1 and C1P stand at the west end, their top plates (TopMetal1) joined by one
strip to the IN pin at the west edge. RF1 runs along the bottom, its G1 end
under C1 and its N1 end between the two stages. The two nMOS stand in one
row above it and the two pMOS in one row in the n-well below the VDD rail,
stage 1 west and stage 2 east. N1 runs on Metal2 from stage 1's drains to
stage 2's gate, and climbs to TopMetal1 at RF1's end to meet C2P's top plate.
C2P sits between the pMOS. RP1 lies between C1 and C1P and RP2 under the pMOS
row, and ENB reaches both on a Metal3 track from the enable inverter at the
east end. OUT leaves on Metal3 at the east edge.

.. list-table:: Ports of dayring_loamp, in um from the cell's lower left corner
   :header-rows: 1

   * - Port
     - Metal
     - Pin rectangle
     - Edge
   * - IN
     - TopMetal1
     - 0 to 2.5, 8.6 to 10.6
     - west
   * - OUT
     - Metal3
     - 45.0 to 46.0, 8.75 to 9.25
     - east
   * - EN
     - Metal2
     - 41.88 to 42.12, 29.0 to 30.0
     - top
   * - VDD
     - Metal1
     - 0 to 46.0, 28.8 to 30.0
     - top, full width
   * - VSS
     - Metal1
     - 0 to 46.0, 0 to 1.2
     - bottom, full width

The sign-off run of commit 15ff3e2 ended SIGNOFF PASS with zero DRC errors in
the kit's KLayout deck, an LVS match of the 13 devices and 5 ports (netgen
merges the fingers of each transistor) and 60.2 fF of extracted wiring
capacitance, 10.8 fF of it from N1 to VSS. ``make extracted`` also writes
``build/extracted/dayring_loamp.fingers.spice``, with the 33 fingers folded
into 7 lines with m.
