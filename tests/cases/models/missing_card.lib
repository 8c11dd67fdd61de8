* Section that includes a file that does not exist
.lib typical
.include cards/none.spice
.endl typical
