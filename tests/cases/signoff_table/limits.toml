[[corner]]
name = "tt_25c"

[[corner]]
name = "ss_100c"

[[spec]]
name = "swing"
figure = "lane.swing"
min = 0.36
unit = "Vppd"
corners = ["ss_100c"]

[[spec]]
name = "impedance"
figure = "driver.ohm"
min = 45
max = 55
unit = "Ohm"

[[spec]]
name = "wide"
figure = "lane.eye"
min = 0.4
stretch = true
at = {wirescale = 2.0}
corners = ["ss_100c"]

[[spec]]
name = "slack"
figure = "flow.slack"
min = 0
corners = ["tt_25c"]
