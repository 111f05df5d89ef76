library = { cells = ['fill1', "fill2"], layout = "mag/{cell}.mag" }
