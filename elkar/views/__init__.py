# ELKAR views
