* coil source: 100 uh at q = 20 for 100 khz, behind 1 kohm

.subckt coil drive in
rcoil drive n1 3.14
lcoil n1 n2 100u
rseries n2 in 1k
.ends coil
