* Model library with faults for grove::model_cards

.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.model dummy nmos level=54
.endl tt

.lib sf
.param corner_factor=1
.include continuous/parameters_fet_sf.spice
.endl sf

.lib ff
.param corner_factor=1
.include continuous/parameters_fet_ff.spice
