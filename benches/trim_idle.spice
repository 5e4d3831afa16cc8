* Idle trim pins
* TRIM low, fuses unburnt, and the trim logic's outputs held low
Rtrim trim 0 10k
Rfuse0 fuse0 0 10k
Rfuse1 fuse1 0 10k
Rfuse2 fuse2 0 10k
Rfuse3 fuse3 0 10k
Rfuse4 fuse4 0 10k
Rfuse5 fuse5 0 10k
Rcode0 code0 0 10k
Rcode1 code1 0 10k
Rcode2 code2 0 10k
Rcode3 code3 0 10k
Rcode4 code4 0 10k
Rcode5 code5 0 10k
Rhold hold_l 0 10k
Cbelow below_l 0 10f
Ctrim trim_l 0 10f
