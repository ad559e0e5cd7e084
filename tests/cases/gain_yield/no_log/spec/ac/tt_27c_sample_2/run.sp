apf ac response
.end
