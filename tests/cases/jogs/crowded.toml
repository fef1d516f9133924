# A locali jog of net A whose straightening would bring it within 26 units of net B
width = 460

[[rect]]
layer = "locali"
net = "A"
name = "A lower"
box = [100, 100, 144, 300]

[[rect]]
layer = "locali"
net = "A"
name = "A upper"
box = [100, 300, 134, 340]

[[rect]]
layer = "locali"
net = "B"
name = "B strip"
box = [170, 334, 204, 440]
