rtl/dlf.sv
rtl/dsm.sv
rtl/divide.sv
rtl/qcount.sv
rtl/fmeter.sv
rtl/regs.sv
rtl/band.sv
rtl/kcal.sv
rtl/lock.sv
rtl/seq.sv
rtl/paltick_logic.sv
