# a variant that leaves the latch unsized

[[variant]]
name = "wide"
tree = [0.65, 0.15]
pull = [0.58, 0.15]
