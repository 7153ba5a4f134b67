[study]
name = "case"
trials = [
