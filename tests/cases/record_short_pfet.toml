kit = "sky130"

[device.M11]
type = "pfet_01v8_lvt"
w = 100.0
l = 0.345
fingers = 20

[device.M12]
type = "pfet_01v8_lvt"
w = 100.0
l = 1.0
fingers = 20
