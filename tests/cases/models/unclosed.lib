* Section without its end
.lib typical
.param corner_scale = 1.0
