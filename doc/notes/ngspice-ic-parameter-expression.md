# .ic does not take a parameter expression

A bench line `.ic v(xdut.p)=0*{vdd}` stopped ngspice with ".ic syntax error" before the transient. ngspice
substitutes the parameter but does not evaluate the product on an .ic line. The TSPC bench writes the value as a
number, taken from SIGNOFF_VDD.
