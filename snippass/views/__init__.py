"""Views of finished cells for the flow and for people: LEF, Verilog, Liberty, datasheets."""
