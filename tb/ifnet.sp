* Dayring IF network testbench, sum-product rejection from the ring's source resistance

.include spice/dayring_ifnet.spice

XDUT RINGP RINGN IFP IFN VSS dayring_ifnet
VSS VSS 0 0

* The ring as a 100 ohm differential source, 50 ohm a side in antiphase.
* In the mixer the switches' on-resistance sits in series with the network, and a stiff
* drive here would read the rejection about 4 dB low.
VRP SRP 0 dc 0 ac 0.5
VRN SRN 0 dc 0 ac 0.5 180
RRP SRP RINGP 50
RRN SRN RINGN 50

* IF load
RLD IFP IFN 100
CLD IFP IFN 0.5p

* IF product at 132 MHz, band-edge IF at 264 MHz, sum product at 3.432 + 3.564 GHz
.control
set num_threads=1
ac lin 1 132e6 132e6
ac lin 1 264e6 264e6
ac lin 1 6.996e9 6.996e9
let sum_rejection = db(ac1.v(ifp) - ac1.v(ifn)) - db(ac3.v(ifp) - ac3.v(ifn))
let if_rolloff = db(ac1.v(ifp) - ac1.v(ifn)) - db(ac2.v(ifp) - ac2.v(ifn))
echo "sum_rejection_db = $&sum_rejection"
echo "if_rolloff_db = $&if_rolloff"
.endc

.end
