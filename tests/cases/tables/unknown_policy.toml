# rule table with a contact policy the package does not know
margin_um = 0.03
contact_policy = "triple"

[[rule]]
name = "li.1"
kind = "width"
layers = ["li1"]
min_um = 0.17
