# Rows for the datasheet tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "rneg"
figure = "rneg.rneg_ohm"
min = 300
unit = "ohm"
about = "Negative resistance at 16 MHz"

[[spec]]
name = "gsup"
figure = "gsup.gsup_ua_v"
max = 10
unit = "uA/V"
about = "Supply to bias current at 1 MHz"

[[spec]]
name = "duty"
figure = "osc.duty_pct"
min = 45
max = 55
unit = "%"
about = "CLK_OUT duty cycle"

[[spec]]
name = "rneg_mismatch"
figure = "rneg.rneg_ohm"
min = 300
unit = "ohm"
samples = 20
about = "Negative resistance under mismatch"

[[spec]]
name = "wake"
figure = "wake.wake_ms"
max = 1.5
unit = "ms"
about = "Wake-up on the model"

[[spec]]
name = "wake_stretch"
figure = "wake.wake_ms"
max = 0.8
unit = "ms"
stretch = true
about = "Stretch: wake-up on the model"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Setup slack of the logic"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Self-checking bench of the logic: failed checks"
