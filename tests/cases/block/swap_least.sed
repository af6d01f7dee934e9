# A deliberate test bug: tests/test_block.sh applies this to a copy of block/lib.sh and must
# catch it. It turns the least into the greatest where block_corners_slack and
# block_shortest_net pick their item, so the cases with the least item first and last must fail.
/^block_corners_slack()/,/^}/ s/a + 0 < b + 0/a + 0 > b + 0/
/^block_shortest_net()/,/^}/ s/a + 0 < b + 0/a + 0 > b + 0/
