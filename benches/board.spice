* temrix board network, a lattice balun with series inductors and dc blocks
* designed by python3 -m model.receiver board
* inductor q 30 and capacitor q 100 at 890 MHz as series resistors
.subckt board port rfp rfn
llp port ap 1.33e-08
rlp ap p1 2.47914
lln 0 an 1.33e-08
rln an n1 2.47914
ccp port bp 2.4e-12
rcp bp n1 0.745107
ccn 0 bn 2.4e-12
rcn bn p1 0.745107
lsp p1 sp 1e-08
rsp sp p2 1.86401
lsn n1 sn 1e-08
rsn sn n2 1.86401
cbp p2 dp 1e-10
rbp dp rfp 0.0178826
cbn n2 dn 1e-10
rbn dn rfn 0.0178826
.ends board
