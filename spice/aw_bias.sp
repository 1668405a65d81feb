.subckt aw_bias vdd vss ibias sel_w sel_wb vbp vbt vbn vcp vcn vb2 vbcm vocm vicm outp outn

* REFERENCE
XMref ibias ibias vss vss sg13_lv_nmos w=2u l=1u           ; 10 uA in, 5 uA/um
XMon ibias sel_w wide vss sg13_lv_nmos w=1u l=0.13u        ; wide-mode gate switch
XMoff wide sel_wb vss vss sg13_lv_nmos w=1u l=0.13u        ; holds the wide branches off in narrow mode

* FIRST-STAGE LINE
XMp1 vbp ibias vss vss sg13_lv_nmos w=2u l=1u              ; 10 uA always
XMp2 vbp wide vss vss sg13_lv_nmos w=3u l=1u               ; 17 uA more in wide mode
XMbp vbp vbp vdd vdd sg13_lv_pmos w=15u l=0.4u ng=2        ; tail density, 28 uA to 260 uA

* SINK LINE
XMfn vbn vbp vdd vdd sg13_lv_pmos w=15u l=0.4u ng=2        ; 31 uA wide, 13 uA narrow at tt
XMbn vbn vbn vss vss sg13_lv_nmos w=6.24u l=2u             ; sink density, 29 uA to 86 uA

* CASCODE LINES
XMfc vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.4u              ; 12 uA wide at tt
XMcn vcn vcn cmid vss sg13_lv_nmos w=4u l=0.3u            ; cascode replica at 1.6 times the cascode density
XMcr cmid vbn vss vss sg13_lv_nmos w=2.82u l=2u           ; sink replica forced to about 0.86 of its saturation current, so the fold node follows the sink's Vov
XMfp vcp ibias vss vss sg13_lv_nmos w=4u l=1u ng=2         ; 20 uA in both modes, two units of the reference's size
XMfw vcp wide vss vss sg13_lv_nmos w=2u l=1u              ; 10 uA more in wide mode, so vcp rises in narrow mode and the PMOS cascodes keep their room
XMcp vcp vcp vdd vdd sg13_lv_pmos w=5.1u l=1u              ; 6.4 uA/um wide at tt, the densest PMOS diode here, balances the top sources against the PMOS cascodes at ss 85 C

* TOP SOURCE LINE
XMft vbt vbn vss vss sg13_lv_nmos w=2.5u l=2u              ; 11 uA wide, 5 uA narrow
XMbt vbt vbt vdd vdd sg13_lv_pmos w=11.25u l=2u           ; top-source density, 11 uA to 42 uA

* SECOND-STAGE LINE
XMb1 vb2 ibias vss vss sg13_lv_nmos w=1.2u l=1u            ; 6 uA always
XMb2 vb2 wide vss vss sg13_lv_nmos w=2.8u l=1u             ; 14 uA more in wide mode
XMb2d vb2 vb2 vdd vdd sg13_lv_pmos w=2.86u l=0.5u          ; load density, 21 uA to 700 uA

* CMFB TAIL LINE
* The line copies a finger of the OTA tail at the tail's own Vsd, so that the CMFB tail follows the tail
* near its saturation edge over supply, process and temperature. The steered sinks must take up the tail's change.
XMrt rtail vbp vdd vdd sg13_lv_pmos w=12u l=0.4u             ; one finger of XMtail, 23 uA wide, 9 uA narrow at tt
XMri rd vicm rtail rtail sg13_lv_pmos w=26.7u l=1u ng=3      ; input pair density, gate near the input CM so the finger sees the tail's Vsd
XMrd rd rd vss vss sg13_lv_nmos w=32u l=8u ng=8              ; long, so the mirror holds its ratio with the drain 0.1 V off
XMc1 cx rd vss vss sg13_lv_nmos w=59.6u l=8u ng=14           ; 1.86 times the finger in both modes, centres the narrow-mode integrating path
XMc2 cx gw vss vss sg13_lv_nmos w=3.3u l=8u                  ; 0.10 more in wide mode, centres the wide-mode integrating path
XMgon rd sel_w gw vss sg13_lv_nmos w=1u l=0.13u
XMgoff gw sel_wb vss vss sg13_lv_nmos w=1u l=0.13u
XMck vbcm vcn cx vss sg13_lv_nmos w=44u l=0.3u ng=8          ; cascode from vcn, holds cx 92 to 119 mV above rd in narrow mode and within 16 mV in wide mode. Without it the ratio moved by 13% over supply, process and temperature
XMcd vbcm vbcm vdd vdd sg13_lv_pmos w=24u l=0.4u ng=4   ; tail density, the CMFB tail is 2.05 times this line

* START-UP
* A latched amplifier holds both outputs near the top rail with its input pair off, and
* the fixed sinks outweigh the top sources. The comparator trips when the lower output
* is about 120 to 200 mV above vocm (DC sweep of aw_bias alone, ss -40 C to ff 85 C), so an
* overload, which takes one output low, never trips it. start then rises and XMkp takes
* the current of the NMOS cascode line, the cascodes stop passing the sinks' current
* and the top sources lift the first stage's output.
XMkt ks vbp vdd vdd sg13_lv_pmos w=0.55u l=0.4u               ; 1 uA wide, 0.4 uA narrow at tt, density of XMbp
XMka ka outp ks ks sg13_lv_pmos w=4u l=1u                     ; weak inversion, either output low takes the tail
XMkb ka outn ks ks sg13_lv_pmos w=4u l=1u
XMkc start vocm ks ks sg13_lv_pmos w=1u l=1u                  ; a quarter of each output device, sets the trip level with XMkm
XMkd ka ka vss vss sg13_lv_nmos w=1u l=2u
XMkm start ka vss vss sg13_lv_nmos w=2u l=2u                  ; twice XMkd, start leaves vss once XMkc takes two thirds of the tail
XMke start start kq vss sg13_lv_nmos w=0.5u l=4u              ; takes what XMkc gives beyond XMkm
XMkp vcn start kq vss sg13_lv_nmos w=24u l=4u ng=4            ; 48 times XMke, so the pull can exceed XMfc's current (12 uA wide at tt)
* kq sits above vss at rest, so XMkp idles with its gate below its source (16 nA at ff 85 C).
* With its source on vss it leaked 0.16 uA there, which starved the sink replica XMcr and took
* 18 mV off the fixed sinks' saturation margin.
XMkq kq vbp vdd vdd sg13_lv_pmos w=0.55u l=1.2u               ; a third of XMkt's W/L, holds kq up at rest
XMkz kq kq vss vss sg13_lv_nmos w=10u l=1u                    ; wide, so kq rises little with the pull

* CM REFERENCE
XRtop vdd vocm vss rppd w=1u l=32.55u b=3                  ; 34.7 kohm
XRbot vocm vss vss rppd w=1u l=41.44u b=7                  ; 88 kohm, the CMFB reference string (44 kohm) completes the leg for 0.458 vdd

* WIRE LOADS
XWw wide vss cparasitic c=10f
XWo vocm vss cparasitic c=10f

.ends aw_bias
