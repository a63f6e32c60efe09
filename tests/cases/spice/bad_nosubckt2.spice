* bad_nosubckt2.spice: only comments
.include "x.spice"
