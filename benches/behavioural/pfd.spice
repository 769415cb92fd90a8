* Behavioural stand-in for pfd: two set flops with a delayed AND reset
.subckt pfd ref fb up upb dn dnb vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}
.param tau=5p taur=150p gon=5m

* up side
Cmu mu vss 1p
Bmu vss mu I = 1p/tau*((1 - lv(v(ref,vss)/max(v(vdd,vss), 0.1)))*(1 - v(mu,vss)) - lv(v(rst,vss))*v(mu,vss))
Cu u vss 1p
Bu vss u I = 1p/tau*(lv(v(ref,vss)/max(v(vdd,vss), 0.1))*(v(mu,vss) - v(u,vss)) - lv(v(rst,vss))*v(u,vss))

* down side
Cmd md vss 1p
Bmd vss md I = 1p/tau*((1 - lv(v(fb,vss)/max(v(vdd,vss), 0.1)))*(1 - v(md,vss)) - lv(v(rst,vss))*v(md,vss))
Cd d vss 1p
Bd vss d I = 1p/tau*(lv(v(fb,vss)/max(v(vdd,vss), 0.1))*(v(md,vss) - v(d,vss)) - lv(v(rst,vss))*v(d,vss))

* reset delay
Crst rst vss 1p
Brst vss rst I = 1p/taur*(lv(v(u,vss))*lv(v(d,vss)) - v(rst,vss))

* outputs
Bupu vdd up I = (v(vdd)-v(up))*gon*lv(v(u,vss))
Bupd up vss I = v(up,vss)*gon*(1 - lv(v(u,vss)))
Bubu vdd upb I = (v(vdd)-v(upb))*gon*(1 - lv(v(u,vss)))
Bubd upb vss I = v(upb,vss)*gon*lv(v(u,vss))
Bdnu vdd dn I = (v(vdd)-v(dn))*gon*lv(v(d,vss))
Bdnd dn vss I = v(dn,vss)*gon*(1 - lv(v(d,vss)))
Bdbu vdd dnb I = (v(vdd)-v(dnb))*gon*(1 - lv(v(d,vss)))
Bdbd dnb vss I = v(dnb,vss)*gon*lv(v(d,vss))
Cup up vss 10f
Cupb upb vss 10f
Cdn dn vss 10f
Cdnb dnb vss 10f
Cref ref vss 3f
Cfb fb vss 3f
* leaks that give the state nodes a DC path
Rleak_mu mu vss 1g
Rleak_u u vss 1g
Rleak_md md vss 1g
Rleak_d d vss 1g
.ends pfd
