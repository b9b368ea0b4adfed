# a variant with a key the study does not know

[[variant]]
name = "wide"
tree = [0.65, 0.15]
latch = [0.52, 0.15]
pull = [0.58, 0.15]
fingers = 2
