# dual-latch specification rows of the kit flop and DIV2S_X1
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"

[[spec]]
name = "kit_fmax_tt"
figure = "tog_div2s_x1.kit_fmax_ghz"
min = 2.0
max = 4.0
unit = "GHz"
about = "sg13g2_dfrbp_1 as a toggle under the cell benches' drive and load"
corners = ["tt"]
reason = "the typical corner's own limit"

[[spec]]
name = "kit_fmax_ss"
figure = "tog_div2s_x1.kit_fmax_ghz"
min = 1.0
max = 2.6
unit = "GHz"
about = "sg13g2_dfrbp_1 as a toggle under the cell benches' drive and load"
corners = ["ss"]
reason = "the slow corner's own limit"

[[spec]]
name = "kit_energy_tt"
figure = "tog_div2s_x1.kit_energy_fj"
min = 100
max = 160
unit = "fJ"
about = "sg13g2_dfrbp_1 as a toggle under the cell benches' drive and load, 1 GHz"
corners = ["tt"]
reason = "the typical corner's own limit"

[[spec]]
name = "kit_energy_ss"
figure = "tog_div2s_x1.kit_energy_fj"
min = 80
max = 130
unit = "fJ"
about = "sg13g2_dfrbp_1 as a toggle under the cell benches' drive and load, 1 GHz"
corners = ["ss"]
reason = "the slow corner's own limit"

[[spec]]
name = "div2s_x1_area"
figure = "DIV2S_X1.area_um2"
max = 65
unit = "um2"
about = "DIV2S_X1 area"

[[spec]]
name = "div2s_x1_area_stretch"
figure = "DIV2S_X1.area_um2"
max = 36.3
unit = "um2"
about = "DIV2S_X1 area"
stretch = true

[[spec]]
name = "div2s_x1_fmax_tt"
figure = "tog_div2s_x1.fmax_ghz"
min = 4.2
unit = "GHz"
about = "DIV2S_X1 maximum toggle rate"
corners = ["tt"]
reason = "the typical corner's own limit"

[[spec]]
name = "div2s_x1_fmax_ss"
figure = "tog_div2s_x1.fmax_ghz"
min = 2.3
unit = "GHz"
about = "DIV2S_X1 maximum toggle rate"
corners = ["ss"]
reason = "the slow corner's own limit"

[[spec]]
name = "div2s_x1_energy_tt"
figure = "tog_div2s_x1.energy_fj"
max = 60
unit = "fJ"
about = "DIV2S_X1 energy per output cycle at a 1 GHz clock, 1.2 V"
corners = ["tt"]
reason = "the typical corner's own limit"

[[spec]]
name = "div2s_x1_energy_ss"
figure = "tog_div2s_x1.energy_fj"
max = 50
unit = "fJ"
about = "DIV2S_X1 energy per output cycle at a 1 GHz clock, 1.08 V"
corners = ["ss"]
reason = "the slow corner's own limit"

[[spec]]
name = "div2s_x1_fmax_stretch"
figure = "tog_div2s_x1.fmax_ghz"
min = 6.0
unit = "GHz"
about = "DIV2S_X1 maximum toggle rate"
corners = ["tt"]
reason = "the typical corner's own limit"
stretch = true

[[spec]]
name = "div2s_x1_energy_stretch"
figure = "tog_div2s_x1.energy_fj"
max = 25
unit = "fJ"
about = "DIV2S_X1 energy per output cycle at a 1 GHz clock, 1.2 V"
corners = ["tt"]
reason = "the typical corner's own limit"
stretch = true
