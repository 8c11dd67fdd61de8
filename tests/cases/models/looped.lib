* Section that calls itself
.lib typical
.lib looped.lib typical
.endl typical
