[process
un_cox = 1.0e-4
[[design]]
name = "case"
