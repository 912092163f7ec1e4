int passed = 0;
int failed = 0;

task automatic check(input string name, input logic ok);
    if (ok === 1'b1) begin
        passed++;
        $display("PASS %s", name);
    end else begin
        failed++;
        $display("FAIL %s", name);
    end
endtask

task automatic summary();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
        $fatal(1, "%0d checks failed", failed);
    $finish;
endtask
