* a front end with known gain and noise, for the noise bench's figures (benches/noise.sp)
* A noiseless gain of 4 into 10 kohm and 1 pF (15.92 MHz): gain at 10 MHz 4/sqrt(1 + 0.3948) =
* 3.3869; output noise kT/C (2/pi) atan(2 GHz/15.92 MHz) = (64.21 uV)^2 at 27 C; at the pins 18.96 uV.
vsrcp padp 0 dc 1.2 ac 0.5
vsrcn padn 0 dc 1.2 ac -0.5
.subckt front_end inp inn
* LSP and LSN are inner nodes, as in the receiver
e1 a 0 inp inn 4
r1 a lsp 10k
c1 lsp 0 1p
v0 lsn 0 0
.ends front_end
xdut padp padn front_end
*@control noise.sp
.end
