* Typical sheet resistance
.param rsheet=100
