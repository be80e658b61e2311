* Behavioural charge pump
* Up and down currents of 4.5 uA per code step; hold ties vc1 to vpre through
* 100 Ohm and forces the pump with fup or fdn.
.subckt cp vddq vss up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias
bcode code vss v = 4.5e-6*((v(icp0,vss) > 0.35) + 2*(v(icp1,vss) > 0.35) + 4*(v(icp2,vss) > 0.35) + 8*(v(icp3,vss) > 0.35) + 16*(v(icp4,vss) > 0.35))
bhold h vss v = 0.5*(1 + tanh(40*(v(hold,vss) - 0.35)))
bpump vss vctrl i = v(code)*((1 - v(h))*0.5*(tanh(40*(v(up,vss) - 0.35)) - tanh(40*(v(dn,vss) - 0.35)))
+ + v(h)*0.5*(tanh(40*(v(fup,vss) - 0.35)) - tanh(40*(v(fdn,vss) - 0.35))))
bpreset vpre vc1 i = v(h)*v(vpre,vc1)/100
.ends cp
