* Model library of the section tests: two corners, a nested call, cards in
* a subfolder and a quoted path
.param outside = 1

.LIB typical
.param corner_scale = 1.0
+ corner_shift = 0.0
.include cards/nmos.spice
.inc "cards/pmos.spice" $ quoted, with a comment after it
.lib extra.lib common
.ENDL typical

.lib slow
.param corner_scale = 0.9
.include cards/nmos.spice
.endl slow
