# COUPE controller bench
