* p-channel card of the section tests
.model pch pmos level=1 vto=-0.5
