# no variant at all

title = "empty"
