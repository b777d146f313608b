model/rb_model.sv
rtl/rb_ctrl.sv
