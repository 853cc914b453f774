magic
tech sky130A
<< garbage
