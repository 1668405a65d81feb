Ideal filter cases for the model's readers and fits
* Network per side: Rs = 500, R1 = 1k, R2 = 6k, C = 5.30516p (RC corner 5 MHz).
* OTA: a0 = 1000, gbw = 100 MHz (p1 = 100 kHz), p2 = 200 MHz, 200 ohm output
* resistance per side, load 8 kohm || 2.3 pF per side.
.param r1=1k r2=6k cfb=5.30516p

* NETWORK ALONE
* Nodes and sources named as in the rcnet deck of model/bench.py.
XRnet inp inn vgp vgn outp outn network
Vinp inp 0 dc 0.3
Vinn inn 0 dc 0.3
Vvgp vgp 0 dc 0.35 ac 0.5
Vvgn vgn 0 dc 0.35 ac 0.5 180
Voutp outp 0 dc 0.55
Voutn outn 0 dc 0.55

* FILTER WITH A TWO-POLE OTA
Vsrcp srcp 0 dc 0 ac 0.5
Vsrcn srcn 0 dc 0 ac 0.5 180
Rsp srcp finp 500
Rsn srcn finn 500
XFnet finp finn fvgp fvgn foutp foutn network
Gp1 0 p1 fvgp fvgn 1m
Rp1 p1 0 1meg
Cp1 p1 0 1.59155p
Gp2 0 p2 p1 0 1m
Rp2 p2 0 1k
Cp2 p2 0 0.795775p
Eoutp eoutp 0 p2 0 0.5
Eoutn eoutn 0 p2 0 -0.5
Rop eoutp foutp 200
Ron eoutn foutn 200
Rlp foutp 0 8k
Rln foutn 0 8k
Clp foutp 0 2.3p
Cln foutn 0 2.3p

* NOISE OF ONE RESISTOR
* 4kTR of 1k at 27 C, gain 4, then a 1 MHz low pass.
Vsig nin 0 dc 0 ac 1
Rn nin na 1k
Egain nb 0 na 0 4
Rnlp nb nout 1k noisy=0
Cnlp nout 0 159.155p

.subckt network inp inn vgp vgn outp outn
R1p inp vgp {r1}
R1n inn vgn {r1}
R2p vgp outn {r2}
R2n vgn outp {r2}
C2p vgp outn {cfb}
C2n vgn outp {cfb}
.ends network

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10k 10meg
wrdata model_rcnet.txt v(vgp) v(vgn) i(vinp) i(vinn) i(voutp) i(voutn)
ac dec 20 1k 100meg
let outd = v(foutp) - v(foutn)
let vgd = v(fvgp) - v(fvgn)
wrdata model_gain.txt outd vgd
noise v(nout) Vsig dec 30 1k 100meg
* noise leaves its integrated plot current, and the spectrum is the one before it.
setplot previous
wrdata model_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
