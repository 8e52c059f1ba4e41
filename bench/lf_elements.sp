Loop filter elements one at a time
.include header.spice
.include params.spice
.include elements.spice
.end
