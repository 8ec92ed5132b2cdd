* Dayring noise estimate, switches frozen in each LO phase

* Phase P frozen: M1 and M3 on
XCOREA RFPA RFNA GONA GOFFA RGPA RGNA T2A T1A T0A 0 dayring_core
XIFA RGPA RGNA IFPA IFNA 0 dayring_ifnet
VGONA GONA 0 {vdd}
VGOFFA GOFFA 0 0
RT2A T2A VT2 1k
RT1A T1A VT1 1k
RT0A T0A VT0 1k
RSPA RFPA SA1 50
VRFA SA1 SA2 dc 0 ac 1
RSNA SA2 RFNA 50
RLDA IFPA IFNA 100 noisy=0
CLDA IFPA IFNA 0.5p

* Phase N frozen: M2 and M4 on
XCOREB RFPB RFNB GOFFB GONB RGPB RGNB T2B T1B T0B 0 dayring_core
XIFB RGPB RGNB IFPB IFNB 0 dayring_ifnet
VGONB GONB 0 {vdd}
VGOFFB GOFFB 0 0
RT2B T2B VT2 1k
RT1B T1B VT1 1k
RT0B T0B VT0 1k
RSPB RFPB SB1 50
VRFB SB1 SB2 dc 0 ac 1
RSNB SB2 RFNB 50
RLDB IFPB IFNB 100 noisy=0
CLDB IFPB IFNB 0.5p

* TRIM code, 4 unless a run sets trim_code
.param trim_code=4
VTRIM2 VT2 0 {vdd*floor(trim_code/4)}
VTRIM1 VT1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
VTRIM0 VT0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
VSUP NSUP 0 {vdd}

* Source reference, 4kT times 100 ohm
RREF NREF 0 100
IREF 0 NREF dc 0 ac 1

* One array unit alone, to show that rppd is noisy
XRCHK NCHK 0 0 rppd w=1u l=4u
ICHK 0 NCHK dc 0 ac 1

* Only the IF frequency is read; the second point keeps the spectrum plot
.control
noise v(ifpa, ifna) VRFA lin 2 132e6 133e6
noise v(ifpb, ifnb) VRFB lin 2 132e6 133e6
noise v(nref) IREF lin 2 132e6 133e6
noise v(nchk) ICHK lin 2 132e6 133e6

let ref = noise5.onoise_spectrum[0]^2
let fa = noise1.inoise_spectrum[0]^2 / ref
let fb = noise3.inoise_spectrum[0]^2 / ref
let nf_frozen_db = 10*log10((fa + fb)/2)
let nf_ssb_db = nf_frozen_db + 10*log10(pi^2/4)
let rppd_noise_ratio = noise7.onoise_spectrum[0]*noise7.inoise_spectrum[0]*100/ref

echo "estimate from .noise with the switches frozen, SSB by the square-wave gain (2/pi)^2"
print nf_ssb_db nf_frozen_db rppd_noise_ratio

* the code that the TRIM sources drive, read back
op
let trim_code = (4*v(vt2) + 2*v(vt1) + v(vt0))/v(nsup)
print trim_code
.endc

.end
