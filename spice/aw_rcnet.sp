.subckt aw_rcnet inp inn vgp vgn outp outn sel_n sel_nb sel_a sel_b vicm vss

* GAIN SEGMENTS
* With the 500 ohm source the input branch is 1.5, 3 or 6 kohm (12, 6 or 0 dB).
* The switches sit on the source side, near the mixer's 0.3 V CM, where an NMOS
* has about 0.24 V of overdrive at ss 1.08 V -40 C. R2 and C2 do not change, so
* neither does the corner.
XRAP inp sap vss rppd w=4u l=46.0u b=0  ; 3.000 kohm at tt 27 C, width of R1 for ratio tracking
XRBP sap sbp vss rppd w=4u l=22.86u b=0  ; 1.500 kohm at tt 27 C
XRAN inn san vss rppd w=4u l=46.0u b=0  ; same as XRAP
XRBN san sbn vss rppd w=4u l=22.86u b=0  ; same as XRBP
XSAP inp sel_a sap vss sg13_lv_nmos w=100u l=0.13u ng=20  ; 6 dB, 33 ohm at ss 1.08 V -40 C, 0.09 dB on 3.2 kohm
XSAN inn sel_a san vss sg13_lv_nmos w=100u l=0.13u ng=20  ; same as XSAP
XSBP inp sel_b sbp vss sg13_lv_nmos w=200u l=0.13u ng=40  ; 12 dB, 15 ohm at ss 1.08 V -40 C, 0.08 dB on 1.6 kohm
XSBN inn sel_b sbn vss sg13_lv_nmos w=200u l=0.13u ng=40  ; same as XSBP

* INPUT RESISTORS
* R1 is split in two equal halves, 1.000 kohm in all, with the stopband
* capacitors across the midpoints.
XR1PA sbp midp vss rppd w=4u l=7.44u b=0  ; 500 ohm at tt 27 C with both contacts (17.6 ohm of them), wide for low flicker noise at 33 uA
XR1PB midp vgp vss rppd w=4u l=7.44u b=0  ; same as XR1PA
XR1NA sbn midn vss rppd w=4u l=7.44u b=0  ; same as XR1PA
XR1NB midn vgn vss rppd w=4u l=7.44u b=0  ; same as XR1PA

* FEEDBACK RESISTORS
XR2P vgp outn vss rppd w=4u l=92.32u b=0  ; 6.000 kohm at tt 27 C, width of R1 for ratio tracking
XR2N vgn outp vss rppd w=4u l=92.32u b=0  ; same as XR2P

* FIXED FEEDBACK CAPACITORS
XC2P vgp outn cap_cmim w=55.86u l=55.86u  ; 4.69 pF, RC at 5.65 MHz so that the closed-loop corner spread is centred on 4.97 MHz
XC2N vgn outp cap_cmim w=55.86u l=55.86u  ; same as XC2P

* NARROW BANK P SIDE
* Ten equal units, all in one orientation, so that the bank tracks C2 over process.
* The idle plate is kept at the input CM (kcm), within a few mV of the virtual
* ground, so that a mode edge connects it at the right voltage. Charge that an
* overload leaves on it bleeds through kcm into both virtual grounds equally,
* where the differential output does not see it.
XCNP1 cnp_top outn cap_cmim w=55.11u l=55.11u  ; 4.57 pF unit, 45.7 pF in all, narrow RC at 0.527 MHz
XCNP2 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP3 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP4 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP5 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP6 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP7 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP8 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP9 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XCNP10 cnp_top outn cap_cmim w=55.11u l=55.11u  ; unit
XSWP vgp sel_n cnp_top vss sg13_lv_nmos w=48u l=0.13u ng=16  ; 79 ohm at ss 1.08 V -40 C, drain (smaller diffusion) on vgp
XRKP cnp_top kcm vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C, 1.37 Mohm at bcs 85 C

* NARROW BANK N SIDE
XCNN1 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN2 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN3 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN4 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN5 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN6 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN7 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN8 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN9 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XCNN10 cnn_top outp cap_cmim w=55.11u l=55.11u  ; unit
XSWN vgn sel_n cnn_top vss sg13_lv_nmos w=48u l=0.13u ng=16  ; same as XSWP
XRKN cnn_top kcm vss rhigh w=0.5u l=64u b=9  ; same as XRKP

* STOPBAND CAPACITORS
* A pole ahead of the virtual ground, so that the input no longer reaches the
* output through C2 above the loop's unity-gain frequency. Each pair is drawn
* in both orientations to keep the bottom plates balanced.
* The idle plates are kept at the DC of the node that their switch connects,
* not at the input CM like the bank, because the midpoints carry a third of the
* differential input. Held at the input CM they kicked the output at the
* narrow edge.
XCFP midp midn cap_cmim w=31.6u l=31.6u  ; 1.5 pF, 3.0 pF differential, pole near 60 MHz in wide mode
XCFN midn midp cap_cmim w=31.6u l=31.6u  ; same as XCFP
XCSP midp stp cap_cmim w=77.4u l=77.4u  ; 9.0 pF, 18 pF differential with XCSN, pole near 8 MHz in narrow mode
XCSN midn stn cap_cmim w=77.4u l=77.4u  ; same as XCSP
XSSP stp sel_n midn vss sg13_lv_nmos w=24u l=0.13u ng=8  ; at the input CM, where it has gate drive
XSSN stn sel_n midp vss sg13_lv_nmos w=24u l=0.13u ng=8  ; same as XSSP
XRSP stp midn vss rhigh w=0.5u l=128u b=9  ; 4.2 Mohm keeper to midn, twice the bank's so that an overload leaves a quarter of the error
XRSN stn midp vss rhigh w=0.5u l=128u b=9  ; same as XRSP

* INPUT CM SENSE
* Midpoint of the virtual grounds for the CMFB tail line. At 2 Mohm a side it
* adds 0.1% to the noise gain and loads nothing else.
XRMP vgp vicm vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C
XRMN vgn vicm vss rhigh w=0.5u l=64u b=9  ; same as XRMP

* KEEPER CM
* A midpoint of its own for the bank keepers. On vicm, the bank's slow settling
* after power-up (about 100 us) moved the CMFB tail line.
XRCP vgp kcm vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C
XRCN vgn kcm vss rhigh w=0.5u l=64u b=9  ; same as XRCP

* sel_nb has no load in this block because the keepers are always connected.

* ESTIMATED PARASITICS
* Bottom plate to substrate taken as 5 aF/um2 of MIM area (15 to 16 fF per unit).
XCBWP outn vss cparasitic c=16f  ; C2 bottom plate
XCBWN outp vss cparasitic c=16f  ; C2 bottom plate
XCBNP outn vss cparasitic c=153f  ; ten bank bottom plates
XCBNN outp vss cparasitic c=153f  ; ten bank bottom plates
XCWGP vgp vss cparasitic c=30f  ; virtual-ground wiring
XCWGN vgn vss cparasitic c=30f  ; virtual-ground wiring
XCBFP midn vss cparasitic c=5f  ; XCFP bottom plate
XCBFN midp vss cparasitic c=5f  ; XCFN bottom plate
XCBSP stp vss cparasitic c=30f  ; XCSP bottom plate
XCBSN stn vss cparasitic c=30f  ; XCSN bottom plate
XCWMP midp vss cparasitic c=20f  ; midpoint wiring
XCWMN midn vss cparasitic c=20f  ; midpoint wiring
XCWOP outp vss cparasitic c=40f  ; output wiring across the bank
XCWON outn vss cparasitic c=40f  ; output wiring across the bank
XCWAP sap vss cparasitic c=10f  ; segment wiring
XCWAN san vss cparasitic c=10f  ; segment wiring
XCWBP sbp vss cparasitic c=15f  ; segment wiring to R1
XCWBN sbn vss cparasitic c=15f  ; segment wiring to R1

.ends aw_rcnet
