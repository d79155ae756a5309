* Second library with two sections
.lib sf
.include params/sf.spice
.endl sf

.lib ff
.include params/ff.spice
.endl ff
