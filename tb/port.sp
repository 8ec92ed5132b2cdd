* Dayring port admittance with EN low, @TITLE@
* The model command (dayring/modelbench.py) fills in the fields between @ signs.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dayring_lobuf.spice
.include @ROOT@/spice/dayring.spice

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {vdd}

* RF, 1 V differential EMF from 100 ohm
VRP SRP 0 dc 0 ac 0.5
VRN SRN 0 dc 0 ac 0.5 180
RRP SRP RFP 50
RRN SRN RFN 50

* LO sources at rest behind their 50 ohm
VLP SLP 0 0
VLN SLN 0 0
RLP SLP LOP 50
RLN SLN LON 50

* TRIM levels, altered for each code, and EN held low, through 1 kohm
VT2 ST2 0 0
VT1 ST1 0 0
VT0 ST0 0 0
VEN SEN 0 0
RT2 ST2 TRIM2 1k
RT1 ST1 TRIM1 1k
RT0 ST0 TRIM0 1k
REN SEN EN 1k

* IF load
RLD IFP IFN 100
CLD IFP IFN 0.5p

* Circuit temperature, read back to check the header
BTEMP TPROBE 0 v=temper
RTEMP TPROBE 0 1meg

.control
set num_threads=1
@CODES@
.endc

.end
