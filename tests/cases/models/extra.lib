* Library that the typical section of library.lib calls
.lib common
.param common_level = 3
.endl common
