"""Measurement code of cictherm: reading ngspice output, codes, DNL, trim, worst-of."""
