* ==============================================================================
* noise_rc.sp  Parallel resistors on one node under the channel's names
* ==============================================================================
* Every resistor ties the output to ground, so its share of the output noise
* power is its conductance over the total (10 k in parallel, 100 ns with 10 pF).
* Rsupi stands for the supply resistor of a bench, outside the channel, and
* Rsupinoise for its vddi noise source, said to be 10 nV/sqrt(Hz).

.subckt resistor a vss value=1k
R1 a vss {value}
.ends resistor

.subckt csa_part a vss
Xm1     a vss resistor value=100k
Xrf1    a vss resistor value=35.7143k
Xmsink  a vss resistor value=50k
.ends csa_part

.subckt pz_part a vss
Rpz a vss 100k
.ends pz_part

.subckt amp_part a vss value=1k
Rinput a vss {value}
.ends amp_part

.subckt core_part a vss
Xstage1 a vss amp_part value=200k
Xav2    a vss amp_part value=500k
Xr1a1   a vss resistor value=333.333k
Xr1b1   a vss resistor value=333.333k
Xr2     a vss resistor value=250k
Xrfb    a vss resistor value=500k
Xrg     a vss resistor value=1meg
Xr3a    a vss resistor value=500k
Xav3    a vss amp_part value=1meg
Xsw1a   a vss resistor value=2meg
Xswxg   a vss resistor value=2meg
.ends core_part

.subckt shaper_part a vss
Xcore   a vss core_part
Xrref1  a vss resistor value=333.333k
.ends shaper_part

.subckt bias_part a vss
Rtop a vss 250k
.ends bias_part

.subckt ibas_open in out vss
Vlink in out 0
Xcsa    out vss csa_part
Xpz     out vss pz_part
Xshaper out vss shaper_part
Xbias   out vss bias_part
Cnode   out vss 10p
.ends ibas_open

.subckt ibas in out vss
Xchannel in out vss ibas_open
.ends ibas

Xdut  in out 0 ibas
Rsupi out 0 2meg
Rsupinoise out 0 2meg

* 2 uA for 20 ns leaves the input: 40 fC of electrons
Idet in 0 dc 0 ac 1 pulse(0 2u 2u 1p 1p 20n 1)

.control
set wr_vecnames
set wr_singlescale
echo "vddi_noise_nv = 10"
noise v(out) Idet dec 50 1 100meg 1
print onoise_total
setplot noise1
wrdata noise.dat all

save v(out)
tran 0.1n 8u 0 0.5n
wrdata pulse40.dat v(out)
.endc

.end
