# pairs of metal rectangles (um, x0 y0 x1 y1 on the named metal) with the rules of the space beside wide lines that
# each breaks, from the kit's values: M1.e 0.22 um beside a line wider than 0.3 um over more than 1 um, Mn.e 0.24 um
# beside a line wider than 0.39 um over more than 1 um, M1.f and Mn.f 0.6 um beside a line wider than 10 um over
# more than 10 um

[[case]]
name = "two wide Metal1 lines 0.18 um apart"  # the pair that the kit's deck leaves out
metal = "M1"
shapes = [[0, 0, 10, 2], [0, 2.18, 10, 4]]
breaks = ["M1.e"]

[[case]]
name = "a wide and a narrow Metal1 line 0.2 um apart"
metal = "M1"
shapes = [[0, 0, 10, 2], [0, 2.2, 10, 2.4]]
breaks = ["M1.e"]

[[case]]
name = "two narrow Metal1 lines 0.18 um apart"  # M1.b's space, no wide line
metal = "M1"
shapes = [[0, 0, 10, 0.3], [0, 0.48, 10, 0.78]]
breaks = []

[[case]]
name = "two wide Metal1 lines 0.2 um apart over a run of 0.9 um"
metal = "M1"
shapes = [[0, 0, 0.9, 2], [0, 2.2, 0.9, 4]]
breaks = []

[[case]]
name = "two wide Metal1 lines 0.22 um apart"
metal = "M1"
shapes = [[0, 0, 10, 2], [0, 2.22, 10, 4]]
breaks = []

[[case]]
name = "two Metal4 lines 0.4 um wide, 0.21 um apart"
metal = "M4"
shapes = [[0, 0, 80, 0.4], [0, 0.61, 80, 1.01]]
breaks = ["M4.e"]

[[case]]
name = "two Metal4 lines 0.39 um wide, 0.21 um apart"  # not wider than 0.39 um
metal = "M4"
shapes = [[0, 0, 80, 0.39], [0, 0.6, 80, 0.99]]
breaks = []

[[case]]
name = "two Metal5 fields 12 um wide, 0.5 um apart over 20 um"
metal = "M5"
shapes = [[0, 0, 20, 12], [0, 12.5, 20, 24.5]]
breaks = ["M5.f"]

[[case]]
name = "two Metal2 lines 0.4 um wide, 0.24 um apart"
metal = "M2"
shapes = [[0, 0, 20, 0.4], [0, 0.64, 20, 1.04]]
breaks = []
