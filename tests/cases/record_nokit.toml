kit = "nokit"

[device.M11]
type = "pfet_01v8_lvt"
w = 100.0
l = 1.0
fingers = 20
