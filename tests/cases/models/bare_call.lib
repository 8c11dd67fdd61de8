* Nested call with a word too many
.lib typical
.lib extra.lib common more
.endl typical
