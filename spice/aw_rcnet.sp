.subckt aw_rcnet inp inn vgp vgn outp outn sel_n sel_nb vicm vss

* INPUT RESISTORS
XR1P inp vgp vss rppd w=4u l=15.16u b=0  ; 1.000 kohm at tt 27 C with both contacts, wide for low flicker noise at 33 uA
XR1N inn vgn vss rppd w=4u l=15.16u b=0  ; same as XR1P

* FEEDBACK RESISTORS
XR2P vgp outn vss rppd w=4u l=92.32u b=0  ; 6.000 kohm at tt 27 C, width of R1 for ratio tracking
XR2N vgn outp vss rppd w=4u l=92.32u b=0  ; same as XR2P

* FIXED FEEDBACK CAPACITORS
XC2P vgp outn cap_cmim w=55.86u l=55.86u  ; 4.69 pF, RC at 5.65 MHz so that the closed-loop corner spread is centred on 4.97 MHz
XC2N vgn outp cap_cmim w=55.86u l=55.86u  ; same as XC2P

* NARROW BANK P SIDE
* Ten equal units, all in one orientation, so that the bank tracks C2 over process.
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
XRKP cnp_top vgp vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C, 1.37 Mohm at bcs 85 C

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
XRKN cnn_top vgn vss rhigh w=0.5u l=64u b=9  ; same as XRKP

* INPUT CM SENSE
* Midpoint of the virtual grounds for the CMFB tail line. At 2 Mohm a side it
* adds 0.1% to the noise gain and loads nothing else.
XRMP vgp vicm vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C
XRMN vgn vicm vss rhigh w=0.5u l=64u b=9  ; same as XRMP

* sel_nb has no load in this block because the keepers are always connected.

* ESTIMATED PARASITICS
* Bottom plate to substrate taken as 5 aF/um2 of MIM area (15 to 16 fF per unit).
XCBWP outn vss cparasitic c=16f  ; C2 bottom plate
XCBWN outp vss cparasitic c=16f  ; C2 bottom plate
XCBNP outn vss cparasitic c=153f  ; ten bank bottom plates
XCBNN outp vss cparasitic c=153f  ; ten bank bottom plates
XCWGP vgp vss cparasitic c=30f  ; virtual-ground wiring
XCWGN vgn vss cparasitic c=30f  ; virtual-ground wiring
XCWOP outp vss cparasitic c=40f  ; output wiring across the bank
XCWON outn vss cparasitic c=40f  ; output wiring across the bank

.ends aw_rcnet
