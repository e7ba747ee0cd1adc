# Logic: the boost loop acted on the previous window's decision

- Symptom (logic review, a bench around notar_core): 58 of 58 votes equal to the previous
  vote's decision; with the default dead band 3 the loop converged after 28 votes instead of 18;
  with dead band 1 (legal) the code ran 3, 2, 3, 4, 5, 6, 5, 4, 3, 4, 5, 6, 5: a limit cycle,
  its first step the wrong way. Reproduced by the logic bench's case k (dead band 1, BOOST_INIT 3)
  on the RTL before the repair (commit 331e5bd, run on a copy): the codes during BOOST were
  3 4 5 4 3 2 3 4 5 4 3 2 against the model's best 3, FAIL "once within one code of the best the
  boost stays there" (its last code happened to be 3, so the end code alone did not show it).
- Cause: notar_core registers det_ck a second time, so the pin rises one word clock after
  boost_loop's own det_ck flop (edge k+1 for a flop rise at k). boost_loop read det_q_s at edge
  k+3, which held q_m's sample of edge k+1, taken before the pin had risen: det_cmp had not yet
  decided, and the synchroniser still carried the last vote's answer.
- Fix: boost_loop reads the vote at edge k+4 (a read-pending flag, one clock after its det_ck
  falls, the first edge of the next vote's reset): det_q_s then holds q_m's sample of edge k+2,
  the first after the pin's rise, with the comparator given that whole clock to decide. The
  timing is written out in boost_loop's header. Case k after the repair: codes 3 4 3 2 3 4 3,
  DONE with boost 4, every check PASS.
