* temrix board network, a lattice balun with series inductors and dc blocks
* designed by python3 -m model.receiver board
* inductor q 30 and capacitor q 100 at 890 MHz as series resistors
.subckt board port rfp rfn
llp port ap 1.36e-08
rlp ap p1 2.53506
lln 0 an 1.36e-08
rln an n1 2.53506
ccp port bp 2.35e-12
rcp bp n1 0.760961
ccn 0 bn 2.35e-12
rcn bn p1 0.760961
lsp p1 sp 1.21e-08
rsp sp p2 2.25545
lsn n1 sn 1.21e-08
rsn sn n2 2.25545
cbp p2 dp 3.3e-11
rbp dp rfp 0.0541896
cbn n2 dn 3.3e-11
rbn dn rfn 0.0541896
.ends board
