* Behavioural bias
* Ideal 4.5 uA into the two reference devices and an ideal 0.325 V preset.
* The reference devices are the bias block's own stacks (lvt for nbias, rvt for
* pbias), so the users' mirrors copy 4.5 uA.
.subckt bias vddq vss en nbias pbias vpre
in vddq nbias 4.5u
nna nbias nbias nmid vss nmos_lvt nfin=2 l=20n
nnb nmid nbias vss vss nmos_lvt nfin=2 l=20n
ip pbias vss 4.5u
npa pbias pbias pmid vddq pmos_rvt nfin=2 l=20n
npb pmid pbias vddq vddq pmos_rvt nfin=2 l=20n
vpre vpre vss 0.325
.ends bias
