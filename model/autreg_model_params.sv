`timescale 1ns / 1ps

// Reads the model's block parameters from the file named by +params=FILE, one "name = value"
// line each, in SI units. A missing, repeated, unknown or unreadable entry stops the run.
module autreg_model_params (
    output logic ready,
    output real  r_s1,
    output real  r_s2,
    output real  r_s3,
    output real  r_s4,
    output real  c_fly,
    output real  c_out,
    output real  c_bottom,
    output real  c_top,
    output real  c_gate,
    output real  i_quiescent,
    output real  e_clock,
    output real  e_pulse,
    output real  t_cmp,
    output real  t_dead,
    output real  offset,
    output real  ratio_code0,
    output real  ratio_step,
    output real  r_divider
);

    localparam int COUNT = 18;

    real values [COUNT];
    bit  seen [COUNT];

    function automatic string name_of(input int index);
        case (index)
            0: return "r_s1";
            1: return "r_s2";
            2: return "r_s3";
            3: return "r_s4";
            4: return "c_fly";
            5: return "c_out";
            6: return "c_bottom";
            7: return "c_top";
            8: return "c_gate";
            9: return "i_quiescent";
            10: return "e_clock";
            11: return "e_pulse";
            12: return "t_cmp";
            13: return "t_dead";
            14: return "offset";
            15: return "ratio_code0";
            16: return "ratio_step";
            17: return "r_divider";
            default: return "";
        endcase
    endfunction

    function automatic int find(input string name);
        for (int index = 0; index < COUNT; index++)
            if (name_of(index) == name) return index;
        return -1;
    endfunction

    // resistances, capacitances and the ratio are positive; offset and step take either sign
    function automatic bit in_range(input int index, input real value);
        if (value != value) return 1'b0;
        case (index)
            14, 16: return 1'b1;
            0, 1, 2, 3, 4, 5, 15, 17: return value > 0.0;
            default: return value >= 0.0;
        endcase
    endfunction

    initial begin
        string path, line, name, equals, trailing;
        int    file, count, index, number;
        real   value;

        ready = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model parameters: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] != "#") begin
                trailing = "";
                count = $sscanf(line, "%s %s %g %s", name, equals, value, trailing);
                if (count != 3 || equals != "=")
                    $fatal(1, "model parameters: %s line %0d is not 'name = number': %s", path, number, line);
                index = find(name);
                if (index < 0)
                    $fatal(1, "model parameters: %s line %0d names no parameter: %s", path, number, name);
                if (seen[index])
                    $fatal(1, "model parameters: %s gives %s twice", path, name);
                if (!in_range(index, value))
                    $fatal(1, "model parameters: %s = %g is out of range", name, value);
                values[index] = value;
                seen[index] = 1'b1;
            end
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "model parameters: %s is missing from %s", name_of(index), path);

        r_s1 = values[0];
        r_s2 = values[1];
        r_s3 = values[2];
        r_s4 = values[3];
        c_fly = values[4];
        c_out = values[5];
        c_bottom = values[6];
        c_top = values[7];
        c_gate = values[8];
        i_quiescent = values[9];
        e_clock = values[10];
        e_pulse = values[11];
        t_cmp = values[12];
        t_dead = values[13];
        offset = values[14];
        ratio_code0 = values[15];
        ratio_step = values[16];
        r_divider = values[17];
        ready = 1'b1;
    end

endmodule
