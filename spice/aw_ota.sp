.subckt aw_ota vdd vss vgp vgn outp outn vcmc sel_n sel_nb vbp vbt vbn vcp vcn vb2

* INPUT PAIR AND TAIL
XMtail ptail vbp vdd vdd sg13_lv_pmos w=144u l=0.4u ng=12  ; 280 uA wide, 113 uA narrow at tt, 1.9 uA/um so the tail keeps 0.2 V at ss cold
XMinp fa vgp ptail ptail sg13_lv_pmos w=240u l=1u ng=24    ; gm/Id near 14 for the wide noise at ff, large area for PMOS flicker, well on the common source
XMinn fb vgn ptail ptail sg13_lv_pmos w=240u l=1u ng=24

* FOLDING SINKS
XMsa fa vbn vss vss sg13_lv_nmos w=19.6u l=2u ng=4        ; fixed part, 92 uA at tt, sized to centre the CM error over the corners
XMsb fb vbn vss vss sg13_lv_nmos w=19.6u l=2u ng=4
XMca fa vcmc vss vss sg13_lv_nmos w=16.9u l=1.5u ng=4       ; CM-steered 92 uA at tt, about 2.8 times the CMFB diode's current, short for a fast vcmc node
XMcb fb vcmc vss vss sg13_lv_nmos w=16.9u l=1.5u ng=4

* CASCODES
XMna n1a vcn fa vss sg13_lv_nmos w=24u l=0.3u ng=4          ; 44 uA, wide for a small Vdsat under the first-stage output at ff
XMnb n1b vcn fb vss sg13_lv_nmos w=24u l=0.3u ng=4
XMpa n1a vcp ta vdd sg13_lv_pmos w=36u l=0.3u ng=4         ; wide for a small Vdsat at ss, 1.08 V
XMpb n1b vcp tb vdd sg13_lv_pmos w=36u l=0.3u ng=4
XMta ta vbt vdd vdd sg13_lv_pmos w=45u l=2u ng=4           ; 44 uA, long and at low gm/Id for noise
XMtb tb vbt vdd vdd sg13_lv_pmos w=45u l=2u ng=4

* SECOND STAGE
XMda outp n1a vss vss sg13_lv_nmos w=6u l=0.3u ng=2        ; quarter that stays on, so narrow mode keeps the wide current density and Vgs
XMdb outn n1b vss vss sg13_lv_nmos w=6u l=0.3u ng=2
XMwa outp n1a swa vss sg13_lv_nmos w=18u l=0.3u ng=6       ; wide-mode rest, 720 uA in all at tt (190 uA in narrow mode), Vgs lifts the first-stage output clear of the NMOS cascode at ff
XMwb outn n1b swb vss sg13_lv_nmos w=18u l=0.3u ng=6
* The wide part is switched at its source, where the switch has the full gate drive at ss cold.
* A switch at its gate would sit near 0.55 V with almost no overdrive.
XSwa swa sel_nb vss vss sg13_lv_nmos w=60u l=0.13u ng=12   ; 12 to 14 ohm, degenerates the wide part by about 6%
XSwb swb sel_nb vss vss sg13_lv_nmos w=60u l=0.13u ng=12
XMla outp vb2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10     ; 760 uA wide, 230 uA narrow at tt, from vb2
XMlb outn vb2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10

* MILLER COMPENSATION, WIDE
XCwa n1a zwa cap_cmim w=32.6u l=32.6u                      ; 1.6 pF, top plate on the high-impedance node
XCwb n1b zwb cap_cmim w=32.6u l=32.6u
XRwa zwa outp vss rppd w=2u l=2.2u b=0                     ; 320 ohm, above 1/gm2 (195 ohm) so the zero is in the left half-plane
XRwb zwb outn vss rppd w=2u l=2.2u b=0

* MILLER COMPENSATION, NARROW EXTRA
XCna n1a zna cap_cmim w=40u l=40u                          ; 2.4 pF more, so narrow mode has 2.5 times the wide Cc
XCnb n1b znb cap_cmim w=40u l=40u
XRna zna kna vss rppd w=2u l=9u b=0                       ; about 1.2 kohm, well above 1/gm2 of the narrow second stage, for 65 deg at ff -40 C
XRnb znb knb vss rppd w=2u l=9u b=0
* The switch sits at the output CM, where neither device has much gate drive at
* ss cold. The PMOS well is on its own kna side, which takes the body effect off,
* and the widths keep the switch at 35 to 220 ohm over 0.40 to 0.60 V at ss 1.08 V
* -40 C (3.9 kohm at rest, up to 8.9 kohm, with 10 um and 20 um and the well on vdd).
XSna kna sel_n outp vss sg13_lv_nmos w=80u l=0.13u ng=16   ; transmission gate on the low-impedance side
XSnb knb sel_n outn vss sg13_lv_nmos w=80u l=0.13u ng=16
XPna kna sel_nb outp kna sg13_lv_pmos w=160u l=0.13u ng=32 ; own well on kna
XPnb knb sel_nb outn knb sg13_lv_pmos w=160u l=0.13u ng=32
* The idle branch is held with both plates of its capacitor at n1a, so that in an overload
* zna and kna follow n1a inside the rails and no charge is left on the capacitor. The
* keeper's current closes through the capacitor, not through n1a. A keeper to the output
* let kna pass both rails, and its current came out of n1a.
XQna zna sel_nb n1a vss sg13_lv_nmos w=2u l=0.13u           ; keeper, only has to beat junction leakage
XQnb znb sel_nb n1b vss sg13_lv_nmos w=2u l=0.13u

.ends aw_ota
