[[corner]
name = "typical"
process = "tt
