* Phase-frequency detector
.subckt pfd vddq vss ref fb up upb dn dnb

* state flip-flops, cleared together through rstn
xffup vss vddq ref vddq rstn vddq qnup DFFASRHQNx1_ASAP7_75t_R
xffdn vss vddq fb vddq rstn vddq qndn DFFASRHQNx1_ASAP7_75t_R

* pump switch drivers
* The x2 cells drive a pump switch pair of a few fins. upb and dnb go through a buffer, so
* they trail up and dn by one small stage (23 ps at ss).
xupdrv vss vddq qnup up INVx2_ASAP7_75t_R
xupbdrv vss vddq qnup upb BUFx2_ASAP7_75t_R
xdndrv vss vddq qndn dn INVx2_ASAP7_75t_R
xdnbdrv vss vddq qndn dnb BUFx2_ASAP7_75t_R

* reset when both are set
* The reset delay is the loop through the driver and this NAND into the flip-flops' slow
* clear (RESETN to QN is about 100 ps at ss), which gives a shortest pulse of about 73 ps at
* ff and 136 ps at ss. Any further stage in the loop would push ss past 150 ps.
xrst vss vddq up dn rstn NAND2xp5_ASAP7_75t_R

* wire load
cw1 qnup vss {cwire*cscale}
cw2 qndn vss {cwire*cscale}
cw3 rstn vss {cwire*cscale}
.ends pfd
