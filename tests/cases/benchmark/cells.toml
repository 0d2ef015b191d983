# Enable and storage states of the benchmark sample test; the sample cells have none
