kind = "models"
[[bench]
name = "steady"
