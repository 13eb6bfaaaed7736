// -----------------------------------------------------------------------------
// checks.svh      case reporting with listed misses
// -----------------------------------------------------------------------------

int    passed = 0;
int    failed = 0;
int    missed = 0;
string listed [$];

// The list comes from +misses=FILE. A missing or unreadable list stops the
// testbench before its END line, so that the run counts as failed.
task automatic read_misses();
    string  path;
    string  line;
    integer file;
    int     number;
    int     colon;

    if (!$value$plusargs("misses=%s", path))
        $fatal(1, "+misses=FILE is required");
    file = $fopen(path, "r");
    if (file == 0)
        $fatal(1, "cannot open %s", path);

    number = 0;
    while ($fgets(line, file) > 0) begin
        number = number + 1;
        if (line == "\n" || line[0] == "#")
            continue;

        colon = -1;
        for (int i = 0; i < line.len() && colon < 0; i++)
            if (line[i] == ":")
                colon = i;
        if (colon < 1 || colon + 2 >= line.len())
            $fatal(1, "line %0d of %s is not 'case: reason'", number, path);
        listed.push_back(line.substr(0, colon - 1));
    end
    $fclose(file);
endtask

function automatic bit is_listed(string name);
    for (int i = 0; i < listed.size(); i++)
        if (listed[i] == name)
            return 1'b1;
    return 1'b0;
endfunction

// Case result, a listed failure as a miss
task automatic check(string name, bit ok, string detail);
    if (ok) begin
        passed = passed + 1;
        $display("PASS %s", name);
        if (is_listed(name))
            $display("listed miss now passes: %s", name);
    end else if (is_listed(name)) begin
        missed = missed + 1;
        $display("MISS %s: %s", name, detail);
    end else begin
        failed = failed + 1;
        $display("FAIL %s: %s", name, detail);
    end
endtask

task automatic report(string bench);
    $display("%s: %0d passed, %0d failed, %0d missed", bench, passed, failed, missed);
    $display("END %s", bench);
endtask
