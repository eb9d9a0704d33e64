* Behavioural VCO (same ports as circuits/vco.sp), for fast studies only: a quadrature oscillator
* x' = -w y + g (1 - r^2) x, y' = w x + g (1 - r^2) y, with w = 2 pi f(band, vctrl), and eight
* comparators p_k = vdd/2 (1 + tanh(a (x cos(k pi/4) + y sin(k pi/4)))).
* f(band, vctrl) = ftop - band * fstep + kv * (vctrl - 0.35), in GHz.
.subckt vco vdd vss vctrl b0 b1 b2 b3 ib p0 p1 p2 p3 p4 p5 p6 p7 ftop=4.6 fstep=0.12 kv=1.0
rib ib vss 30k
bband band 0 V = 0.5*(1+tanh(40*(v(b0)-0.35))) + 1*(1+tanh(40*(v(b1)-0.35))) + 2*(1+tanh(40*(v(b2)-0.35))) + 4*(1+tanh(40*(v(b3)-0.35)))
bw w 0 V = 6.283185307*({ftop} - {fstep}*v(band) + {kv}*(v(vctrl)-0.35))
cx x 0 1e-12
cy y 0 1e-12
bx 0 x I = 1e-12*(-1e9*v(w)*v(y) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(x)) + 1e-12*1e9*(time<20e-12)
by 0 y I = 1e-12*( 1e9*v(w)*v(x) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
bp0 p0 vss V = v(vdd)*0.5*(1+tanh(12*( v(x))))
bp1 p1 vss V = v(vdd)*0.5*(1+tanh(12*( 0.7071068*v(x)+0.7071068*v(y))))
bp2 p2 vss V = v(vdd)*0.5*(1+tanh(12*( v(y))))
bp3 p3 vss V = v(vdd)*0.5*(1+tanh(12*(-0.7071068*v(x)+0.7071068*v(y))))
bp4 p4 vss V = v(vdd)*0.5*(1+tanh(12*(-v(x))))
bp5 p5 vss V = v(vdd)*0.5*(1+tanh(12*(-0.7071068*v(x)-0.7071068*v(y))))
bp6 p6 vss V = v(vdd)*0.5*(1+tanh(12*(-v(y))))
bp7 p7 vss V = v(vdd)*0.5*(1+tanh(12*( 0.7071068*v(x)-0.7071068*v(y))))
.ends vco
