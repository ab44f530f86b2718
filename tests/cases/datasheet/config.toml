# Test input for tests/test_datasheet.py: three rows and three corners in the
# form of signoff/caulkrail.toml, read by doc/datasheet.py alone.

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "suppression_high"
figure = "suppression.supp_db"
min = 6
unit = "dB"
about = "Peak-to-peak resonant noise, passive over switched, high band (1.5 nH, 100 MHz)"

[[spec]]
name = "quiescent"
figure = "iq.iq_ua"
max = 400
unit = "uA"
about = "Quiescent current on a quiet rail, reference current included"
corners = ["tt"]

[[spec]]
name = "model_agreement_high"
figure = "model.delta_high_db"
min = -1.5
max = 1.5
unit = "dB"
about = "Model suppression minus transistor suppression, high band"
