.include trimmed.spice
.include search.control
