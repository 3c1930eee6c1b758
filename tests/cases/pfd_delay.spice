* Detector whose reference replica lags its reference input by 30 ps
* Known answer: fb must move 30 ps later to line up with the replica, at any rail.
* The replica is a matched line driven with no source resistance, so its far end copies ref exactly.
.subckt pfd ref fb en up upb dn dnb vdd vss
edrive drive vss ref vss 1
tdelay drive vss ref_late vss z0=50 td=30p
rload ref_late vss 50
rup up vss 1k
rupb upb vss 1k
rdn dn vss 1k
rdnb dnb vss 1k
.ends pfd
