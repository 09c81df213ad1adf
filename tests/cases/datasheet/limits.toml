# Two locked rows and a stretch twin, for the datasheet figures' tests
kind = "models"
kit = "asap7"

[[spec]]
name = "jitter"
figure = "model.rj_ps"
max = 5
unit = "ps"

[[spec]]
name = "reach"
figure = "dco.reach"
min = 6

[[spec]]
name = "jitter_2x"
figure = "model.rj_ps"
max = 5
corners = ["slow"]
at = {wire = 2}
stretch = true
