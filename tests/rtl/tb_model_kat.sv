// Known answers of rovcco_model: the current sum, the signal's sign, k and F lookups, IREF scaling.

`timescale 1ns / 1ps

module tb_model_kat;
    real iin = 0.0, iref = 1.0e-6;
    logic [5:0] trim = 6'd32;
    logic ringp, ringn;
    int failures = 0;

    rovcco_model #(.PARAMS("tests/cases/model/params_kat.txt")) u_model (
        .iin(iin), .iref(iref), .trim(trim), .noise_p(0.0), .noise_n(0.0), .RINGP(ringp), .RINGN(ringn));

    task automatic check(input string what, input real got, input real want, input real tol);
        if ((got - want) > tol || (want - got) > tol) begin
            $display("FAIL %s: %g, want %g", what, got, want);
            failures++;
        end else
            $display("ok   %s: %g", what, got);
    endtask

    initial begin
        #1;
        // ICP + ICN = 2 IT + 63 Iu at code 32, zero input
        check("sum at code 32, zero input", u_model.icp + u_model.icn, 2 * 10.0e-6 + 63 * 20.0e-9, 1e-15);
        // zero input, code 32: ICP - ICN = Ioff + 2 (32 - 31.5) Iu = 4 nA + 20 nA
        check("difference at code 32, zero input", u_model.icp - u_model.icn, 24.0e-9, 1e-15);
        // +300 nA: k halfway between 8.0 and 7.5 -> 7.75; ICP - ICN = 2 x 7.75 x 300 nA + 24 nA
        iin = 300.0e-9; #1;
        check("difference at +300 nA", u_model.icp - u_model.icn, 2 * 7.75 * 300.0e-9 + 24.0e-9, 1e-14);
        check("sum at +300 nA", u_model.icp + u_model.icn, 2 * 10.0e-6 + 63 * 20.0e-9, 1e-15);
        if (!(u_model.fp > u_model.fn)) begin $display("FAIL sign: fP %g fN %g", u_model.fp, u_model.fn); failures++; end
        else $display("ok   sign: fP %g > fN %g", u_model.fp, u_model.fn);
        // code 0 at zero input: ICP - ICN = 4 nA - 63 x 20 nA
        iin = 0.0; trim = 6'd0; #1;
        check("difference at code 0", u_model.icp - u_model.icn, 4.0e-9 - 63 * 20.0e-9, 1e-15);
        check("sum at code 0", u_model.icp + u_model.icn, 2 * 10.0e-6 + 63 * 20.0e-9, 1e-15);
        // F: the table's points, a power law between them (f ~ I^0.5 here), proportional below the first
        check("F at 4 uA", u_model.f_of(4.0e-6), 4.0e5, 1e-6);
        check("F at 8 uA", u_model.f_of(8.0e-6), 4.0e5 * $sqrt(2.0), 1e-6);
        check("F at 16 uA", u_model.f_of(16.0e-6), 8.0e5, 1e-6);
        check("F at 2 uA", u_model.f_of(2.0e-6), 2.0e5, 1e-6);
        check("F at 0", u_model.f_of(0.0), 0.0, 1e-9);
        // half the reference current halves every current; no reference stops both rings
        trim = 6'd32; iref = 0.5e-6; #1;
        check("sum at half IREF", u_model.icp + u_model.icn, 0.5 * (2 * 10.0e-6 + 63 * 20.0e-9), 1e-15);
        iref = 0.0; #1;
        check("fP without IREF", u_model.fp, 0.0, 1e-9);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
