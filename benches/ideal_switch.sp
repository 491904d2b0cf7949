ideal-switch mixer, the acceptance of the conversion fit
* Four ngspice S switches, double-balanced, driven by the smooth LO of the LO-running benches at
* 915 MHz, commute a 915.2 MHz tone of 1 mV EMF from 2 x 50 ohm into a load of 1 Gohm and 1 fF per
* side. The differential output is the tone times the sign of the LO, whose 200 kHz part is
* 2/pi of the EMF: -3.92 dB. The record runs to 6.5 us so that the one-bin DFT over one IF
* period after 1.4 us has its whole period; tests/test_conv_acceptance.py runs it in ngspice.

.param vdd=1.2 flo=915e6 frf=915.2e6 sharp=7.65
blop lop 0 v={vdd} / 2 * (1 + tanh({sharp} * sin(2 * pi * {flo} * time)))
blon lon 0 v={vdd} / 2 * (1 - tanh({sharp} * sin(2 * pi * {flo} * time)))
vsp sp 0 dc 0 sin(0 0.5m {frf})
vsn sn 0 dc 0 sin(0 0.5m {frf} 0 0 180)
rsp sp rfp 50
rsn sn rfn 50
.model ideal sw vt={vdd / 2} vh=0 ron=1 roff=1e12
sa rfp bbp lop 0 ideal
sb rfn bbn lop 0 ideal
sc rfp bbn lon 0 ideal
sd rfn bbp lon 0 ideal
rlp bbp 0 1g
rln bbn 0 1g
clp bbp 0 1f
cln bbn 0 1f

.control
set num_threads=1
tran 20p 6.5u 0 20p
wrdata conv.txt v(bbp)-v(bbn) v(bbp)-v(bbn)
echo "tau_s = 1e-7" > pole.txt
.endc
.end
