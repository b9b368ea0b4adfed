# a length below the kit's least

[[variant]]
name = "short"
tree = [0.65, 0.15]
latch = [0.52, 0.10]
pull = [0.58, 0.15]
