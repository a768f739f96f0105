# A small limits file for the tests of tools/table.py: min rows, max rows, rows with
# both limits, stretch rows, a row without a unit and a row that gets no figure.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "margin_low_first"
figure = "stability.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "margin_low_second"
figure = "stability.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "noise_high_first"
figure = "noise.vn_10k_nv"
max = 300
unit = "nV/rtHz"

[[spec]]
name = "noise_high_second"
figure = "noise.vn_10k_nv"
max = 300
unit = "nV/rtHz"

[[spec]]
name = "vout_outside"
figure = "regulate.vout_v"
min = 1.176
max = 1.224
unit = "V"

[[spec]]
name = "vout_inside"
figure = "regulate.vout_v"
min = 1.176
max = 1.224
unit = "V"

[[spec]]
name = "ratio"
figure = "biasup.ibias_ratio"
min = 0.9
max = 1.1

[[spec]]
name = "no_values"
figure = "dropout.vdo_mv"
max = 300
unit = "mV"

[[spec]]
name = "stretch_met"
figure = "psrr.psrr_1m_db"
min = 30
unit = "dB"
stretch = true

[[spec]]
name = "stretch_missed"
figure = "loadstep.dv_mv"
max = 40
unit = "mV"
stretch = true
