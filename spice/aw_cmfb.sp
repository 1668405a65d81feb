.subckt aw_cmfb vdd vss outp outn vocm vbcm vcmc

* CM SENSE
XRsp outp sense vss rppd w=1u l=37.7u b=3                   ; 40 kohm, light load on the 10 kohm per side
XRsn outn sense vss rppd w=1u l=37.7u b=3
XCsp outp sense cap_cmim w=14.1u l=14.1u                   ; 0.3 pF bypass, lifts the sense ratio from 0.55 to 0.83 above 15 MHz for CM phase lead
XCsn outn sense cap_cmim w=14.1u l=14.1u
XRst sense vss vss rppd w=1u l=45.7u b=1                     ; 24 kohm tap, 0.55 V CM to 0.30 V

* REFERENCE TAP
XRrp vocm refd vss rppd w=1u l=37.7u b=3                    ; matched to the sense string
XRrn vocm refd vss rppd w=1u l=37.7u b=3
XRrt refd vss vss rppd w=1u l=45.7u b=1

* ERROR AMPLIFIER
XMt etail vbcm vdd vdd sg13_lv_pmos w=36u l=0.4u ng=4      ; 65 uA wide, 26 uA narrow at tt, density of the OTA tail
XMs vcmc sense etail etail sg13_lv_pmos w=32u l=0.4u ng=4  ; PMOS pair near 0.3 V, well on the source, gm/Id near 15
XMr eref refd etail etail sg13_lv_pmos w=32u l=0.4u ng=4
XMds vcmc vcmc vss vss sg13_lv_nmos w=5.63u l=1.5u ng=1       ; vcmc diode, a third of the steering devices
XMdr eref eref vss vss sg13_lv_nmos w=5.63u l=1.5u ng=1

.ends aw_cmfb
