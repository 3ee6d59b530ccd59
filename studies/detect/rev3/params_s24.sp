* default hand sizes
.param wf=28 lf=1 nf=7
.param scc=9
.param ncl=4
.param wnor=2
.param wprv=2 wprb=2
.param wpa=6 npa=3
.param wpn=6 npn=2
.param msk=24
.param scf=5.1
.param wt=4 nt=2
* bench levels
.param vrst=0.9 cload=83f
