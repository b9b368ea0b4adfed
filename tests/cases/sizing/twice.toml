# one variant name given twice

[[variant]]
name = "wide"
tree = [0.65, 0.15]
latch = [0.52, 0.15]
pull = [0.58, 0.15]

[[variant]]
name = "wide"
tree = [0.68, 0.15]
latch = [0.52, 0.15]
pull = [0.58, 0.15]
