// loop filter model

`include "disciplines.vams"

module lpf_model(vctrl, vc1, vss);
    inout vctrl, vc1, vss;
    electrical vctrl, vc1, vss;

    parameter real r = 4.24e3 from (0:inf);
    parameter real c1 = 18.9e-12 from (0:inf);
    parameter real c2 = 1.18e-12 from (0:inf);
    parameter real rspread = 1.0 from (0:inf);
    parameter real cspread = 1.0 from (0:inf);

    analog begin
        I(vctrl, vc1) <+ V(vctrl, vc1) / (r * rspread);
        I(vc1, vss) <+ ddt(c1 * cspread * V(vc1, vss));
        I(vctrl, vss) <+ ddt(c2 * cspread * V(vctrl, vss));
    end
endmodule
