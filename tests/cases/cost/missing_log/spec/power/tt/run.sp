MERTIA active power
.end
