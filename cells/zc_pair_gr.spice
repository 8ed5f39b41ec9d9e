* zc_pair_gr: comparator input pair inside its ptap guard ring
* The ring is a substrate tap, so it joins the pair's body B.
.subckt zc_pair_gr DA DB GA GB S B
X1 DA DB GA GB S B zc_pair
.ends
