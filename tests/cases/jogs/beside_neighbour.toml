# A locali jog of net A, free to straighten, beside a strip of net B
width = 460

[[rect]]
layer = "locali"
net = "A"
name = "A lower"
box = [100, 100, 134, 300]

[[rect]]
layer = "locali"
net = "A"
name = "A upper"
box = [100, 300, 144, 340]

[[rect]]
layer = "locali"
net = "B"
name = "B strip"
box = [200, 100, 234, 340]
