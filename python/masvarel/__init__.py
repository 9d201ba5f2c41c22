# Masvarel measurement and trim
