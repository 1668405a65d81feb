.subckt aw_cmref vocm vss

* The tap loads section 1's own CM reference divider in aw_bias (34.7 kohm
* over 88 kohm and the CMFB reference string), so the reference stays one node
* shared by the core and the start-up aid. Its ratio follows that divider's
* rppd over process and temperature.
XRtap vocm vss vss rppd w=1u l=140u b=7  ; about 290 kohm, 0.458 to 0.435 of vdd

.ends aw_cmref
