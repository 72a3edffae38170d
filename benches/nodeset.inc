* operating point hints: without them the .op of the whole macro does not converge
.nodeset v(xdut.xp)=1.5 v(xdut.xn)=1.5 v(xdut.vep)=0.62 v(xdut.ven)=0.62
.nodeset v(xdut.xinp.nf)=0.72 v(xdut.xinn.nf)=0.72
.nodeset v(xdut.xcore.xp.n1)=1.28 v(xdut.xcore.xp.n2)=1.28 v(xdut.v3p)=1.28
.nodeset v(xdut.xcore.xn.n1)=1.28 v(xdut.xcore.xn.n2)=1.28 v(xdut.v3n)=1.28
.nodeset v(xdut.xcore.xp.e1)=0.63 v(xdut.xcore.xp.e2)=0.63 v(xdut.xcore.xp.e3)=0.63
.nodeset v(xdut.xcore.xn.e1)=0.63 v(xdut.xcore.xn.e2)=0.63 v(xdut.xcore.xn.e3)=0.63
.nodeset v(xdut.xcore.xp.xf1.c)=1.5 v(xdut.xcore.xp.xf2.c)=1.5 v(xdut.xcore.xp.xf3.c)=1.5
.nodeset v(xdut.xcore.xn.xf1.c)=1.5 v(xdut.xcore.xn.xf2.c)=1.5 v(xdut.xcore.xn.xf3.c)=1.5
.nodeset v(xdut.xcore.xp.xf1.nf)=0.71 v(xdut.xcore.xp.xf2.nf)=0.71 v(xdut.xcore.xp.xf3.nf)=0.71
.nodeset v(xdut.xcore.xn.xf1.nf)=0.71 v(xdut.xcore.xn.xf2.nf)=0.71 v(xdut.xcore.xn.xf3.nf)=0.71
.nodeset v(xdut.xoutp.eo)=0.62 v(xdut.xoutp.cf)=1.5 v(xdut.xoutp.nf)=0.72
.nodeset v(xdut.xoutn.eo)=0.62 v(xdut.xoutn.cf)=1.5 v(xdut.xoutn.nf)=0.72
