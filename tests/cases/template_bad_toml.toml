# garbled template: an unclosed table header and a value with no key
dbu_um = 0.001

[rails
= 0.44
