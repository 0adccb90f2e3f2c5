"""BABT, an analog test bus IP for SKY130: Python parts (trim procedure, measurements, ngspice session)."""
