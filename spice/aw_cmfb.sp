.subckt aw_cmfb vdd vss outp outn vocm vbcm vcmc

* CM SENSE
XRsp outp sense vss rppd w=1u l=37.7u b=3                   ; 40 kohm, light load on the 10 kohm per side
XRsn outn sense vss rppd w=1u l=37.7u b=3
XCsp sense outp cap_cmim w=14.1u l=14.1u                   ; 0.3 pF bypass, top plate on the sense node, lifts the sense ratio from 0.55 to 0.83 above 15 MHz for CM phase lead
XCsn sense outn cap_cmim w=14.1u l=14.1u
XRst sense vss vss rppd w=1u l=45.7u b=1                     ; 24 kohm tap, 0.55 V CM to 0.30 V

* REFERENCE TAP
XRrp vocm refd vss rppd w=1u l=37.7u b=3                    ; matched to the sense string
XRrn vocm refd vss rppd w=1u l=37.7u b=3
XRrt refd vss vss rppd w=1u l=45.7u b=1

* ERROR AMPLIFIER
XMt etail vbcm vdd vdd sg13_lv_pmos w=49.2u l=0.4u ng=4    ; 91 uA wide, 37 uA narrow at tt, density of the OTA tail, the extra 26 uA is what XMiv takes from vcmc
XMs vcmc sense etail etail sg13_lv_pmos w=32u l=0.4u ng=4  ; PMOS pair near 0.3 V, well on the source, gm/Id near 15
XMr eref refd etail etail sg13_lv_pmos w=32u l=0.4u ng=4
XMds vcmc vcmc vss vss sg13_lv_nmos w=5.63u l=1.5u ng=1       ; vcmc diode, a third of the steering devices
XMdr eref eref vss vss sg13_lv_nmos w=5.63u l=1.5u ng=1

* INTEGRATING PATH
* A slow high-gain amplifier takes current out of the vcmc diode, so the steering sinks get about
* 20 times more gain at DC while the fast path above still sets the CM loop's crossover.
* The CM error under mismatch is then the offset of XMis/XMir and XMim/XMio over the sense ratio.
XMit itail vbcm vdd vdd sg13_lv_pmos w=2u l=0.8u          ; 2.5 uA wide, 1.1 uA narrow at tt
XRgs sense gs vss rppd w=1u l=37.7u b=3                    ; 40 kohm, keeps the pair's gates off the sense node above the CM crossover
XRgr refd gr vss rppd w=1u l=37.7u b=3
XMis im gs itail itail sg13_lv_pmos w=8u l=5u ng=2         ; 40 um2 for 0.5 mV sigma, W/L low for a larger Vsg, so the pair keeps its Vsd above the mirror at ff
XMir islow gr itail itail sg13_lv_pmos w=8u l=5u ng=2
XMim im im vss vss sg13_lv_nmos w=2u l=20u                 ; long and dense, so islow stays clear of XMio's Vdsat in narrow mode at ff
XMio islow im vss vss sg13_lv_nmos w=2u l=20u
XMiv vcmc islow vss vss sg13_lv_nmos w=17u l=20u ng=2      ; 13 uA wide, 5.7 uA narrow at tt, 8.5 times the mirror, its 2.7 pF gate is the integrating capacitor

.ends aw_cmfb
