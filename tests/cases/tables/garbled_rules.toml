# rule table whose second rule lost its closing quote
margin_um = 0.03
contact_policy = "widen"

[[rule]]
name = "li.1"
kind = "width"
layers = ["li1"]
min_um = 0.17

[[rule]]
name = "li.3
kind = "spacing"
