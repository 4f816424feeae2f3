# pieces of supply paths with a known drop (mV) and whether a piece breaks its density, judged against the
# figures of supply_tech.lef; over_limit is a drop over the 3 mV aim

[[case]]
name = "four via layers of ten cuts at 4 mA"
drop_mv = 32.0
density = false
over_limit = true
pieces = [
    {layer = "Via1", current = 4.0, cuts = 10},
    {layer = "Via2", current = 4.0, cuts = 10},
    {layer = "Via3", current = 4.0, cuts = 10},
    {layer = "Via4", current = 4.0, cuts = 10},
]

[[case]]
name = "Metal5 wire 3 um wide at 13.5 mA"
drop_mv = 13.905
density = true
over_limit = true
pieces = [{layer = "Metal5", current = 13.5, width = 3.0, squares = 10.0}]

[[case]]
name = "one cut a layer from Metal1 to Metal5 at 4 mA"
drop_mv = 320.0
density = true
over_limit = true
pieces = [
    {layer = "Via1", current = 4.0, cuts = 1},
    {layer = "Via2", current = 4.0, cuts = 1},
    {layer = "Via3", current = 4.0, cuts = 1},
    {layer = "Via4", current = 4.0, cuts = 1},
]

[[case]]
name = "TopMetal1 trunk and a wide stack at 10 mA"
drop_mv = 1.3
density = false
over_limit = false
pieces = [
    {layer = "TopMetal1", current = 10.0, width = 10.0, squares = 5.0},
    {layer = "TopVia1", current = 10.0, cuts = 400},
    {layer = "Via4", current = 6.0, cuts = 800},
]

[[case]]
name = "TopMetal2 at exactly its density"
drop_mv = 0.29
density = false
over_limit = false
pieces = [{layer = "TopMetal2", current = 32.0, width = 2.0, squares = 0.625}]
