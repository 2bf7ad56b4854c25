kit = "sky130"

[device.M11
type = "pfet_01v8_lvt"
w = 100.0
