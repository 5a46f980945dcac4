kind = "analog"

[[corner]]
process = "tt"
name = "tt"
