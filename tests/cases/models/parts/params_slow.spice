* Slow sheet resistance
.param rsheet=120
