* C2 and C3 bank code by passive corner, written by `make trim` (python -m ctdsm.trim)
* from the trim bench's search at tt, ss_cold and ff_hot; do not edit by hand.
.param code_typical = 6
.param code_high = 2
.param code_low = 12

.param code = {rc_corner > 0.5 ? code_high : (rc_corner < -0.5 ? code_low : code_typical)}
.param c2code = {code}
.param c3code = {code}

* BITS
.param c2b3 = {floor(c2code / 8)}
.param c2b2 = {floor(c2code / 4) - 2 * floor(c2code / 8)}
.param c2b1 = {floor(c2code / 2) - 2 * floor(c2code / 4)}
.param c2b0 = {c2code - 2 * floor(c2code / 2)}
.param c3b3 = {floor(c3code / 8)}
.param c3b2 = {floor(c3code / 4) - 2 * floor(c3code / 8)}
.param c3b1 = {floor(c3code / 2) - 2 * floor(c3code / 4)}
.param c3b0 = {c3code - 2 * floor(c3code / 2)}
