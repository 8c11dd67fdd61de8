* n-channel card of the section tests
.model nch nmos level=1 vto=0.5
