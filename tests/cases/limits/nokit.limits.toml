kind = "models"
kit = "nokit"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27
