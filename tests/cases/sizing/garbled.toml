# garbled

[[variant]
name = "x"
