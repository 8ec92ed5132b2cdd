LO buffer start-up
==================

Each LO phase has its own buffer, a self-biased inverter (dayring_lobias)
followed by a chain of five inverting stages (dayring_lochain) that drives
the gates of two ring switches. EN reaches both buffers. In each chain only
the first stage is gated: it is a NOR of the chain input IN and ENB. The
other four stages are plain inverters that stay powered while EN is low.

EN low
------

With EN low the header of dayring_lobias is off and its output, which is
the chain input IN, is held low. The feedback resistor then holds the
inverter's gate node at 0 V as well. ENB holds N1 low, so N2 rests high, N3
low, N4 high and the ring gate low, driven by the 27 um nMOS of the last
stage and a 1 um pull-down on ENB. All four switches are open and the RF port
shows the array alone. This is exactly the state that the chain holds for IN
high, which matters at the next step.

EN rising
---------

ENB of dayring_lobias falls at once, its header turns on, and because the
gate node starts at 0 V the inverter drives IN high. ENB of the chain falls later and slowly, through a 0.3/1 um nMOS. By
the time the NOR's pMOS starts to conduct, IN is already high, so N1 stays
low and no node of the chain changes. The ring gates stay at 0 V.

.. list-table:: Enable order, startup testbench on the schematic core with v(xdut.xbufp.mid), v(xdut.xbufp.xchain.enb) and v(xdut.xbufp.xchain.n1) also saved
   :header-rows: 1

   * - Corner
     - IN at VDD/2
     - ENB at VDD - 0.4 V
     - ENB at VDD/2
     - Highest N1 before IN is high
   * - typ
     - 0.17 ns
     - 0.45 ns
     - 1.08 ns
     - 66 mV
   * - slow_hot
     - 0.35 ns
     - 0.76 ns
     - 1.64 ns
     - 61 mV
   * - slow_cold
     - 0.36 ns
     - 0.51 ns
     - 0.83 ns
     - 81 mV
   * - fast_cold
     - 0.12 ns
     - 0.27 ns
     - 0.73 ns
     - 72 mV

Times are counted from EN crossing VDD/2. The margin is smallest at
slow_cold, where the pMOS threshold is also at its highest, so the NOR opens
later than the VDD - 0.4 V column suggests. With a 1 um ENB nMOS instead,
ENB led IN by about 0.25 ns at slow_hot and N1 rose to 0.7 V, which N2
still absorbed.

The feedback resistor then charges the gate node towards the inverter's trip
point. As it gets close, the LO swing starts to pull IN low near its
negative peaks, first for short moments. With five inversions each such
moment is a short high pulse at the ring gate, so the two phases pulse in
turn and never together while the bias settles. The pulses widen as the gate
node reaches the trip point, and the self-bias loop then holds the duty of IN
near 50 %. Trip points matched along the chain keep it there at the ring
gates.

The figures below come from ``signoff sim signoff/dayring.toml startup
--corner C`` after ``make layout``, so with the extracted core and the other
blocks as schematics. The LO runs at 0 dBm, EN rises at 5 ns and falls at
55 ns, and TRIM = 4. settle_ns is the time
from EN rising until the duty of both ring gates stays within 50 +- 3 %. The
duty and the 10 to 90 % edge times are those of the last five LO periods
before EN falls, and each edge time is the longest over both gates.

.. list-table:: Start-up figures, extracted core
   :header-rows: 1

   * - Corner
     - settle_ns
     - lop_duty_pct
     - lon_duty_pct
     - rise_ps
     - fall_ps
   * - typ
     - 6.37
     - 49.86
     - 49.86
     - 23.2
     - 20.9
   * - slow_hot
     - 8.35
     - 50.04
     - 50.04
     - 33.8
     - 30.9
   * - slow_cold
     - 7.92
     - 49.99
     - 49.99
     - 30.8
     - 28.9
   * - fast_cold
     - 5.29
     - 49.57
     - 49.57
     - 16.1
     - 15.2

Both gates meet 50 +- 3 % at every corner, and the edges at slow_hot (33.8
and 30.9 ps) are inside the 35 ps budget of the chain, by 1.2 ps on the
rising edge. On the schematic core with its wiring estimates the same
testbench gave 34.6 and 31.2 ps. The start-up row of the specification
allows 1000 ns, and the slowest corner needs 8.35 ns. The supply power with
the LO running is 6.01 mW at typ on the extracted core (``signoff sim
signoff/dayring.toml power --corner typ``), and 6.06 mW on the schematic
core.

Every block drawn
-----------------

Once the LO buffers and the IF network were drawn, the chain as first drawn
rose in 37.7 ps at slow_hot in its own testbench, because of its own wiring,
and stages 3 to 5 were widened (failure note on the drawn chain's rise). The
figures below come from ``signoff sim signoff/dayring.toml startup --corner
slow_hot,fast_cold`` after ``make extracted``, so with all four leaves
extracted and the route estimates of the drawn macro. Each edge time is the
longest over both gates, and the duty is that of the last five LO periods
before EN falls.

.. list-table:: Ring gates with every leaf extracted
   :header-rows: 1

   * - Corner
     - lop_duty_pct
     - lon_duty_pct
     - rise_ps
     - fall_ps
     - settle_ns
   * - slow_hot
     - 50.61
     - 50.61
     - 27.0
     - 24.8
     - 7.90
   * - fast_cold
     - 49.63
     - 49.63
     - 12.7
     - 12.1
     - 5.28

The rising edge at slow_hot is now 8 ps inside the 35 ps budget, and both
gates stay within 50 +- 3 %. The estimate on each gate route fell from 6 fF to
0.9 fF with 1.0 fF to the other gate route, once it came from the drawn top
cell's own wiring.

EN falling
----------

The 2 um pMOS of the chain's ENB inverter raises ENB past VDD/2 within about
0.17 ns at slow_hot (startup testbench on the schematic core with
v(xdut.xbufp.xchain.enb) also saved), while the header of dayring_lobias is still turning off, so N1 is
forced low before IN comes to rest low. The ring gates finish at most one
stretched pulse, one phase at a time, and settle at 0 V.

disable_ns is the time from EN falling until both gates stay below 10 % of
VDD, and overlap_ps is the longest time during which both gates are above
VDD/2 at once, over the whole run after EN rises.

.. list-table:: EN-low and EN-falling figures, same runs
   :header-rows: 1

   * - Corner
     - gate_off_mv
     - off_current_ua
     - enable_glitch_mv
     - overlap_ps
     - disable_ns
   * - typ
     - 0.031
     - 0.238
     - 13.2
     - 0
     - 0.53
   * - slow_hot
     - 0.041
     - 0.254
     - 5.5
     - 0.41
     - 0.70
   * - slow_cold
     - 0.037
     - 0.036
     - 4.7
     - 0
     - 0.72
   * - fast_cold
     - 0.023
     - 0.213
     - 18.9
     - 0
     - 0.35

gate_off_mv is the highest level of either ring gate before EN rises.
enable_glitch_mv is the highest level that both gates reach together between
EN rising and the first time either gate reaches VDD/2. An overlap below a
picosecond or two is the ordinary crossing of the two phases near
mid-supply. The off current is the supply current averaged over 10 LO
periods before EN rises, with the LO running.

Start-up glitch of the former chain
-----------------------------------

The chain used to gate every stage with a pMOS header six times the width of
its pMOS, with a pull-down on every stage output. With that chain both ring
gates rose together to about 0.4 V shortly after EN rose, before any LO
switching. The same startup testbench printed the following, on the
schematic core with its wiring estimates, before the core was drawn.

.. list-table:: Former chain, ``signoff sim signoff/dayring.toml startup --corner C``
   :header-rows: 1

   * - Corner
     - enable_glitch_mv
     - Peak after EN
     - Above half its peak
     - overlap_ps
     - disable_ns
   * - typ
     - 407
     - 0.40 ns
     - 77 ps
     - 621
     - 1.24
   * - slow_hot
     - 404
     - 0.62 ns
     - 124 ps
     - 1042
     - 1.80
   * - slow_cold
     - 447
     - 0.71 ns
     - 126 ps
     - 1103
     - 1.71
   * - fast_cold
     - 404
     - 0.28 ns
     - 55 ps
     - 490
     - 0.89

The peak time and width were read from the same waveforms.

The cause was the EN-low state. The pull-downs held every node of the chain
low, and an inverter chain cannot hold that state. When ENB fell, slowly
because it drove 1.7 pF of header gate, every header turned on at once and
every stage saw a low input, so all of them began to pull their outputs up
together. The last stage charged the ring gate until N4 had risen far enough
to turn its nMOS on, and then pulled it back down. Both chains started from
the same state and saw the same ENB edge, so both ring gates rose together
whatever the LO phase.

To judge whether this shorts the RF port, we swept the gate of one 28 um ring
switch at each corner's process and temperature with 10 mV across it.

.. list-table:: On-resistance of one ring switch, DC sweep
   :header-rows: 1

   * - Corner
     - Gate at 0.40 V
     - Gate at 0.45 V
     - Gate at VDD
   * - typ
     - 3.9 kohm
     - 1.3 kohm
     - 24 ohm
   * - slow_hot
     - 6.1 kohm
     - 2.0 kohm
     - 33 ohm
   * - slow_cold
     - 147 kohm
     - 23 kohm
     - 28 ohm
   * - fast_cold
     - 2.7 kohm
     - 0.87 kohm
     - 19 ohm

With both phases on, RFP reaches RFN through two pairs of switches in
series, one pair through each ring node, so the port sees about one switch
resistance across it. At the glitch's peak that is 2.7 kohm at the worst
(fast_cold, 0.404 V), which moves a 100 ohm port by less than 4 %, and only
for 55 to 126 ps, less than half an RF period (270 to 316 ps over the band).
It also happens once, 5 to 9 ns before the duty has settled, while the mixer
does not convert yet. The glitch on EN rising therefore did not matter.

The same chain did matter on EN falling. The output of dayring_lobias fell
while the slow ENB still held the headers on, N1 went high in both chains,
and both ring gates went fully high for 0.49 to 1.10 ns (overlap_ps above).
At full gate drive the port was then shorted by 19 to 33 ohm for two to four
RF periods, against the rule that the two phases never overlap.

The circuit was changed to remove both. The chain now gates its first stage
alone, so with EN low it rests in the state that it holds for IN high, and
the enable is ordered so that N1 stays low on both edges. enable_glitch_mv is
now 3 to 19 mV and overlap_ps at most 1.5 ps, on either core. Dropping the
headers also took the supply power at typ from 7.68 mW to 6.06 mW on the
schematic core, and the startup figures at slow_hot on that core are almost
the same as before (settle 9.07 against 8.06 ns, duty 50.74 against 50.36 %,
edges 34.0 and 32.2 against 34.6 and 31.2 ps).
