* variant d: longer follower, smaller caps and plate networks
.param wf=14 lf=2 nf=7
.param scc=7
.param ncl=3
.param wnor=2
.param wprv=2 wprb=2
.param wpa=4 npa=2
.param wpn=3 npn=1
.param msk=16
.param scf=5.1
.param wt=2 nt=1
.param vrst=0.9 cload=60f
