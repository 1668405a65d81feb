* Network and behavioural OTA of the model's test cases, included by model_cases.sp and model_block_case.sp
* One network of lumped elements and one behavioural OTA, in the model's
* three decks (network, open-loop block, closed loop) with the vector names
* of model/bench.py. Per side: Rs 500, Ra 3k, Rb 1.5k, switch B 2 ohm at
* 12 dB (1e12 at 0 dB), R1 500 + 500 with 3 pF across the midpoints and, in
* narrow mode, 9 pF through 50 ohm from each midpoint to the other, R2 6k,
* C2 4.69p, narrow bank 45p through 30 ohm. OTA: A = 1000 / (1 + jf / 100 kHz),
* 200 ohm per side, 2 pF at each input, 5 fF from each output to its own input,
* input noise 4kT x 1 Gohm / 1000^2.
.param rswb=2 rss=1e12 rbank=1e12

.subckt network inp inn vgp vgn outp outn
Rap inp sap 3k
Ran inn san 3k
Rbp sap sbp 1.5k
Rbn san sbn 1.5k
Rswbp inp sbp {rswb}
Rswbn inn sbn {rswb}
Cinp inp 0 0.2p
Cinn inn 0 0.2p
Cap sap 0 0.1p
Can san 0 0.1p
Cbp sbp 0 0.15p
Cbn sbn 0 0.15p
R1ap sbp midp 500
R1an sbn midn 500
R1bp midp vgp 500
R1bn midn vgn 500
Cf midp midn 3p
Csp midp stp 9p
Rssp stp midn {rss}
Csn midn stn 9p
Rssn stn midp {rss}
Cgp vgp 0 0.1p
Cgn vgn 0 0.1p
Rgp vgp 0 2meg
Rgn vgn 0 2meg
R2p vgp outn 6k
R2n vgn outp 6k
C2p vgp outn 4.69p
C2n vgn outp 4.69p
Rbankp vgp cnp {rbank}
Rbankn vgn cnn {rbank}
Cbankp cnp outn 45p
Cbankn cnn outp 45p
Cup outn 0 0.2p
Cun outp 0 0.2p
.ends network

.subckt ota vgp vgn outp outn
Cip vgp 0 2p
Cin vgn 0 2p
Crp outp vgp 5f
Crn outn vgn 5f
Gint 0 x vgp vgn 1u
Rint x 0 1g
Cint x 0 1.59155f
Eop eop 0 x 0 0.5
Eon eon 0 x 0 -0.5
Rop eop outp 200
Ron eon outn 200
.ends ota

