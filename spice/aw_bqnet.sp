.subckt aw_bqnet inp inn vgp vgn outp outn sel_n sel_nb vicm vss

* INPUT RESISTORS
XR1P inp xp vss rppd w=4u l=46.0u b=0  ; 3.000 kohm at tt 27 C, equal to R2 for unity DC gain
XR1N inn xn vss rppd w=4u l=46.0u b=0  ; same as XR1P

* FEEDBACK RESISTORS
XR2P xp outn vss rppd w=4u l=46.0u b=0  ; 3.000 kohm at tt 27 C
XR2N xn outp vss rppd w=4u l=46.0u b=0  ; same as XR2P

* SERIES RESISTORS
XR3P xp vgp vss rppd w=4u l=22.84u b=0  ; 1.500 kohm at tt 27 C, small because it takes the OTA's full noise gain
XR3N xn vgn vss rppd w=4u l=22.84u b=0  ; same as XR3P

* CM SHIFT
* X and the virtual grounds would sit near the output CM, above the PMOS pair's
* range at ss cold. Rd pulls them to 0.353 of vdd (0.381 V at ss 1.08 V) with
* section 1's output CM at 0.435 of vdd and this section's at 0.458. Rd takes no
* part in the DC gain, only in Q and the noise gain.
XRDP xp vss vss rppd w=4u l=87.11u b=0  ; 5.663 kohm at tt 27 C
XRDN xn vss vss rppd w=4u l=87.11u b=0  ; same as XRDP

* FIXED CAPACITORS
* C1 sits across X in two halves of opposite orientation, so that each X
* carries one bottom plate.
XC1P xp xn cap_cmim w=84.94u l=84.94u  ; 10.83 pF, 21.67 pF across X with XC1N
XC1N xn xp cap_cmim w=84.94u l=84.94u  ; same as XC1P
XC2P vgp outn cap_cmim w=56.22u l=56.22u  ; 4.75 pF, f0 5.23 MHz and Q 0.94 with C1, so that finite GBW leaves the chain's corner centred and its peaking low
XC2N vgn outp cap_cmim w=56.22u l=56.22u  ; same as XC2P

* NARROW C2 BANK P SIDE
* Ten equal units in one orientation, so that the bank tracks C2. The idle
* plate is held at the virtual grounds' CM (kcm), so that a mode edge
* connects it at the right voltage.
XCBP1 c2p_top outn cap_cmim w=52.43u l=52.43u  ; 4.13 pF unit, 41.3 pF in all, 9.7 times C2 with XC2P, narrow f0 0.539 MHz
XCBP2 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP3 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP4 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP5 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP6 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP7 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP8 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP9 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XCBP10 c2p_top outn cap_cmim w=52.43u l=52.43u  ; unit
XSC2P vgp sel_n c2p_top vss sg13_lv_nmos w=48u l=0.13u ng=16  ; as XSWP in aw_rcnet, which switches a bank of the same size at a lower CM
XRK2P c2p_top kcm vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C, 1.37 Mohm at bcs 85 C

* NARROW C2 BANK N SIDE
XCBN1 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN2 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN3 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN4 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN5 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN6 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN7 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN8 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN9 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XCBN10 c2n_top outp cap_cmim w=52.43u l=52.43u  ; unit
XSC2N vgn sel_n c2n_top vss sg13_lv_nmos w=48u l=0.13u ng=16  ; same as XSC2P
XRK2N c2n_top kcm vss rhigh w=0.5u l=64u b=9  ; same as XRK2P

* NARROW C1 BANK, FIRST HALF
* Each half has its top plates on one X and its bottom plates switched to the
* other X, so both X nodes see the same load. The idle bottom plates are held
* at the DC of the X that their switch connects.
XCAP1 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; 9.43 pF unit, 94.3 pF in all, so the second half and the fixed C1 make 9.7 times the wide C1
XCAP2 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP3 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP4 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP5 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP6 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP7 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP8 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP9 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAP10 xp c1p_bot cap_cmim w=79.22u l=79.22u  ; unit
XSC1P c1p_bot sel_n xn vss sg13_lv_nmos w=96u l=0.13u ng=32  ; twice XSC2P for 2.2 times the capacitance
XRK1P c1p_bot xn vss rhigh w=0.5u l=128u b=9  ; 4.2 Mohm at tt 27 C

* NARROW C1 BANK, SECOND HALF
XCAN1 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN2 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN3 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN4 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN5 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN6 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN7 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN8 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN9 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XCAN10 xn c1n_bot cap_cmim w=79.22u l=79.22u  ; unit
XSC1N c1n_bot sel_n xp vss sg13_lv_nmos w=96u l=0.13u ng=32  ; same as XSC1P
XRK1N c1n_bot xp vss rhigh w=0.5u l=128u b=9  ; same as XRK1P

* INPUT CM SENSE
* Midpoint of the virtual grounds for the second CMFB tail line.
XRMP vgp vicm vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C
XRMN vgn vicm vss rhigh w=0.5u l=64u b=9  ; same as XRMP

* KEEPER CM
XRCP vgp kcm vss rhigh w=0.5u l=64u b=9  ; 2.1 Mohm at tt 27 C
XRCN vgn kcm vss rhigh w=0.5u l=64u b=9  ; same as XRCP

* sel_nb has no load in this block because the keepers are always connected.

* ESTIMATED PARASITICS
* Bottom plate to substrate taken as 5 aF/um2 of MIM area.
XCB2P outn vss cparasitic c=16f  ; C2 bottom plate
XCB2N outp vss cparasitic c=16f  ; C2 bottom plate
XCBBP outn vss cparasitic c=138f  ; ten C2 bank bottom plates
XCBBN outp vss cparasitic c=138f  ; ten C2 bank bottom plates
XCB1P xn vss cparasitic c=36f  ; XC1P bottom plate
XCB1N xp vss cparasitic c=36f  ; XC1N bottom plate
XCBAP c1p_bot vss cparasitic c=314f  ; ten C1 bank bottom plates
XCBAN c1n_bot vss cparasitic c=314f  ; ten C1 bank bottom plates
XCWXP xp vss cparasitic c=40f  ; X wiring across the C1 bank
XCWXN xn vss cparasitic c=40f  ; X wiring across the C1 bank
XCWGP vgp vss cparasitic c=30f  ; virtual-ground wiring
XCWGN vgn vss cparasitic c=30f  ; virtual-ground wiring
XCWOP outp vss cparasitic c=40f  ; output wiring across the C2 bank
XCWON outn vss cparasitic c=40f  ; output wiring across the C2 bank
XCWIP inp vss cparasitic c=20f  ; input wiring from section 1
XCWIN inn vss cparasitic c=20f  ; input wiring from section 1

.ends aw_bqnet
