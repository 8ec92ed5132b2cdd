Ring-gate duty of the drawn chain at 4.488 GHz
==============================================

The chain was sized for band #1. With the LO at the centre of band #3
(4.488 GHz), the band testbench (``tb/band.sp``, drawn leaves, duty at
VDD/2 of the gate further from 50 %, overlap of both gates above 0.35 V)
gave the following before the fix.

.. list-table::
   :header-rows: 1

   * - LO
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 3.432 GHz
     - 50.07 %
     - 50.62 %
     - 50.75 %
     - 49.63 %
   * - 3.960 GHz
     - 50.12 %
     - 51.03 %
     - 51.48 %
     - 49.68 %
   * - 4.488 GHz
     - 50.13 %
     - 52.75 %
     - 57.10 %
     - 49.74 %

At slow_cold in band #3 both gates were above 0.35 V together for 22.2 %
of the period, and the loss was 10.29 dB against 10.00 dB in band #1.

Cause
-----

At ss, 1.08 V and -40 C a half period of 4.488 GHz (111 ps) is only about
three 20 to 80 % edge times of the front stages. Node N2 then swung from
0.05 to 0.95 V and N3 from 0.12 to 1.05 V, so each edge started from a
level that depended on the last one. A stage whose output does not reach a
rail lengthens the pulse on that side, and stages 2, 3 and 5 each added
about 2.5 % to the duty at the ring gates (N1 50.4 %, OUT 57.1 %).

Fix
---

Stage 1 was widened (header 36 to 52 um, IN pMOS 6 to 8 um, nMOS 3 to
4 um), as were stages 2 (10/6 to 14/8 um) and 3 (26/16 to 34/20 um), so that
N1 and N2 reach the rails. Stage 4 was narrowed (62/30 to 54/26 um), because
it loaded stage 3 more than stage 5 needs. The drawn chain grew from 64.57
to 68.14 um, and the macro and the pair grew with it.

The tries, each with the landed chain's extracted wiring and the devices
scaled, at slow_cold and 4.488 GHz:

.. list-table::
   :header-rows: 1

   * - Try
     - Change against the landed chain
     - Duty
   * - 1
     - stages 2 and 3 1.6 times wider
     - 43.2 %
   * - 2
     - stage 1 (header 48 um) and stages 2 and 3 wider, stage 4 narrower
     - 48.9 %
   * - 3
     - as 2 with a 36 um header
     - 41.3 %
   * - 4
     - as 2 with stage 1 1.5 times wider (IN nMOS 5 um)
     - no switching

Try 2 was drawn, and the drawn chain gave 47.4 %. The header then went from
48 to 52 um, because its width sets the pull-up of N1 (56 um gave 52.5 %).
After the fix, on the drawn leaves:

.. list-table::
   :header-rows: 1

   * - LO
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 3.432 GHz
     - 50.26 %
     - 50.67 %
     - 50.69 %
     - 49.70 %
   * - 3.960 GHz
     - 50.33 %
     - 50.76 %
     - 50.75 %
     - 49.77 %
   * - 4.488 GHz
     - 50.40 %
     - 50.56 %
     - 49.97 %
     - 49.82 %

The loss at slow_cold in band #3 fell from 10.29 to 9.99 dB. The tables
above are band testbench runs on the drawn leaves (``signoff sim
signoff/dayring.toml band --corner typ,slow_hot,slow_cold,fast_cold --at
flo=F``), before the fix on commit 5f8abfb and after it on the circuits
of commit 7b29189, which the CI run of commit ffc68cb repeats for bands #2 and
#3 to the digits shown.

The fix costs 0.2 mW. The supply power at typ rose from 6.518 mW (CI run of
commit 92772d3) to 6.721 mW (CI run of commit ffc68cb), most of it in the
wider front stages. Band #1 lost nothing that its rows hold: in the CI run
of commit ffc68cb the start-up took at most 7.60 ns (7.90 ns before), the
ring-gate duty in band #1 stayed within 49.70 to 50.69 %, and the trimmed
loss and S11 moved by at most 0.03 dB. The larger input of stage 1 lowered
the phase margin of the input stage's self-bias loop at fast_cold, the worst
corner now, to 69.5 deg (74.5 deg at slow_hot before), against at least
60 deg. The LO leakage over 30 samples improved from -41.08 to -43.61 dBm.

The chain's leaf testbench drove the chain with linear ramps that carry
the input stage's edges at slow_hot at every corner. With the new chain's
larger input those edges became 87.4 and 68.1 ps (10 to 90 %, against
74.4 and 58.2 ps), and the ramp drive then gave 45.4 % at slow_cold, while
the chain behind its own input stage gave 50.7 % there. The ramps hold
their 50 % point at VDD/2, while the input stage self-biases at its own
trip point, which moves with the corner as that of stage 1 does. The leaf
testbench now drives the chain from the input stage's schematic with the
0 dBm LO, at each corner's own conditions.

Open
----

The duty is still steep in the front stages' sizes at slow_cold in band #3
(4 um of header moves it by about 3 %), and mismatch moves it much more.
Eight fixed-seed mismatch samples of the band testbench at slow_cold and
4.488 GHz (``signoff sim signoff/dayring.toml band --corner slow_cold --at
flo=4.488e9 --samples 8`` on commit 7dd2e6e) gave duties from 26.8 to
68.9 %, and in two samples one gate stopped switching. The landed chain did the same (two of eight samples
stopped), so this is the input stage and chain together running out of
speed at slow_cold in band #3, not a result of the fix. It stands in
``signoff/pending`` (lobuf_band3_mismatch). The fix direction is a faster
input stage at slow_cold, which finding R5.1 of the design review also asks
for behind the polyphase filter of the I/Q down-converter.

Every run of this note used netlists whose fingers were merged with ng,
which lack about a quarter of each device's gate capacitance. With every
finger's capacitance the fix does not hold: in the CI run of commit 947be87
both ring gates stay low in band #3 at slow_hot and slow_cold, and the duty
in band #2 at slow_cold is 35.8 % (failure note Extracted netlists with
merged fingers). Band #3 at the slow corners is not supported, and those
rows stand on the pending list.
