# Hand-over views
