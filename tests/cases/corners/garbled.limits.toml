# corner table cut off in the middle of a string
[[corner]]
name = "tt
process = "tt"
