kind = "models"
[[spec]]
name = "gap"
