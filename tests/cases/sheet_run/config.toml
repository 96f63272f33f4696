# dual-latch configuration rows of DIV2S_X1
[[spec]]
name = "div2s_x1_min_period_tt"
figure = "period_div2s_x1.min_period_ns"
min = 0.05
max = 5
unit = "ns"
about = "DIV2S_X1 min_period of its Liberty, recorded for the comparison with 1/fmax"
corners = ["tt"]
reason = "compared with fmax at tt"
