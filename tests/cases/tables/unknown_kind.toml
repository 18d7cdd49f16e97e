# rule table with a kind the table does not know
margin_um = 0.03
contact_policy = "widen"

[[rule]]
name = "li.1"
kind = "diagonal"
layers = ["li1"]
min_um = 0.17
