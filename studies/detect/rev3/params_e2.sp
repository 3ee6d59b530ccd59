* variant e2: e with smaller drivers
.param wf=14 lf=2 nf=7
.param scc=7
.param ncl=2
.param wnor=1
.param wprv=1 wprb=1
.param wpa=3 npa=1
.param wpn=2 npn=1
.param msk=12
.param scf=5.1
.param wt=2 nt=1
.param vrst=0.9 cload=70f
