# garbled.lef : a SIZE line with no numbers
MACRO om_inv_1
  SIZE BY ;
END om_inv_1
