# Specification of a kit that does not exist
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
