# umt_case_rc logic

kind = "dual-rail"
clock = "PC"
function = "A"
