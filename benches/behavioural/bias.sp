* Behavioural bias
* Ideal 4.5 uA into the two reference devices and an ideal 0.325 V preset.
.subckt bias vddq vss en nbias pbias vpre
in vddq nbias 4.5u
nn nbias nbias vss vss nmos_lvt nfin=2 l=40n
ip pbias vss 4.5u
np pbias pbias vddq vddq pmos_lvt nfin=2 l=40n
vpre vpre vss 0.325
.ends bias
